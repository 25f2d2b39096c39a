# Page

Text above the table.

<!-- figure table: begin, written by tools/datasheet.py -->
old table
<!-- figure table: end -->

Text below the table.
