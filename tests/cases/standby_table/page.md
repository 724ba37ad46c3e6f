# Test page

Text before the table.

<!-- standby_table begin -->
old table
<!-- standby_table end -->

Text after the table.
