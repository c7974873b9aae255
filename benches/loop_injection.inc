* ============================================================================
* loop_injection.inc  Voltage and current injection runs of the loop probe
* ============================================================================
* The deck places VPROBE from RETURN to FORWARD and IPROBE into RETURN,
* with the parameters vinject and iinject.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(RETURN) v(FORWARD) i(VPROBE)

* Voltage injection
alterparam vinject=1
alterparam iinject=0
reset
ac dec 40 10 10g
let return_re = real(v(RETURN))
let return_im = imag(v(RETURN))
let forward_re = real(v(FORWARD))
let forward_im = imag(v(FORWARD))
wrdata loop_voltage.dat return_re return_im forward_re forward_im

* Current injection
alterparam vinject=0
alterparam iinject=1
reset
ac dec 40 10 10g
let probe_re = real(i(VPROBE))
let probe_im = imag(i(VPROBE))
wrdata loop_current.dat probe_re probe_im
.endc
