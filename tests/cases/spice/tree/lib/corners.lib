* two sections, each with its own include
.lib typical
.include typical.inc
.endl typical

.lib slow
.include slow.inc
.endl slow
