# garbled case: the cell table is never closed
[[cell]
name = "alpha"
