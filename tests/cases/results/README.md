# Test README for tools/results.py

<!-- results stayzero begin -->
old rows
<!-- results stayzero end -->

Between the tables.

<!-- results az_core begin -->
<!-- results az_core end -->
