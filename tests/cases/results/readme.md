# Title

Text before the tables.

<!-- results: begin -->
old table
<!-- results: end -->

## Use

Text after the tables.
