# Test page

<!-- datasheet_table begin -->
old table
<!-- datasheet_table end -->

Text after the table.
