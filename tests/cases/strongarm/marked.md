# Note

Text before the marks.

<!-- comparator-stats: from here to the closing mark, written by make comparator-stats -->
An old table.
<!-- comparator-stats end -->

Text after the marks.
