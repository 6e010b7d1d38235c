"""Blocks built from the cells: the element array and, later, the comparator."""
