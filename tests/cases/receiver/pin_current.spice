* Receiver test cells: a pin that draws a piecewise-linear current in time
*
* Each cell holds the level its pin starts at, so that the current flows into the
* pin on a rising edge and out of it on a falling one, and its output is the
* inverse of its pin. With a 0.6 ns ramp from 20 ps the windows run from 140 to
* 320 ps and from 320 to 500 ps on either edge.

* more charge in the first window
.subckt receiver_early A Y VGND VNB VPB VPWR
ecopy copy VGND A VGND 1
rhold copy held 1e9
chold held VGND 1
by Y VGND v = v(VPWR) - v(A)
bpin A VGND i = (v(held) < 0.9 ? 1 : -1) * pwl(time, 0, 0, 100p, 0, 200p, 30u, 300p, 30u, 420p, 10u, 600p, 5u, 700p, 0)
.ends

* more charge in the second window
.subckt receiver_late A Y VGND VNB VPB VPWR
ecopy copy VGND A VGND 1
rhold copy held 1e9
chold held VGND 1
by Y VGND v = v(VPWR) - v(A)
bpin A VGND i = (v(held) < 0.9 ? 1 : -1) * pwl(time, 0, 0, 100p, 0, 220p, 5u, 330p, 12u, 450p, 35u, 560p, 20u, 700p, 0)
.ends
