<!-- comparator-stats end -->
An old table.
<!-- comparator-stats: from here to the closing mark, written by make comparator-stats -->
