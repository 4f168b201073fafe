.include nested.inc
.param flat=1
