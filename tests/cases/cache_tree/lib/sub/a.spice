* First level, read by the tt section
.include "../../deeper/b.spice"
.param first_level = 1
