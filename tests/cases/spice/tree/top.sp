include tree
.lib lib/corners.lib typical
.include flat.inc
r1 a 0 1k
.end
