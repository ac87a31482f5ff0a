* Small model library with two sections

.lib tt
.include "sub/a.spice"
.endl tt

.lib ss
.include "ss/c.spice"
.endl ss
