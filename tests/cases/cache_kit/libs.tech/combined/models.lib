* Model library of a small kit with two sections, laid out as the corner files of the kit are

.lib tt
.include "corners/tt.spice"
.endl tt

.lib ss
.include "corners/ss.spice"
.endl ss
