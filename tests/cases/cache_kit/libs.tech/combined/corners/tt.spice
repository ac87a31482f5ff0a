* Typical corner, which reads its resistor two levels up
.include "../../parts/load_tt.spice"
