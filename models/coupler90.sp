* ------------------------------------------------------------------------------
* coupler90.sp   lumped differential quadrature hybrid
* ------------------------------------------------------------------------------

* Each side is a branch-line hybrid to ground (0). Every quarter-wave arm is a
* pi of series ind and shunt cap_cmim, and the two caps at a corner are merged.
.subckt coupler90 in_p in_n thr_p thr_n cpl_p cpl_n f0=156.2e9 z0=50
xp  in_p  thr_p  cpl_p  coupler90_half  f0={f0}  z0={z0}
xn  in_n  thr_n  cpl_n  coupler90_half  f0={f0}  z0={z0}
.ends coupler90

* ------------------------------------------------------------------------------
* One side
* ------------------------------------------------------------------------------

.subckt coupler90_half in thr cpl f0=156.2e9 z0=50
.param w0     = {6.283185307*f0}
.param lmain  = {z0/1.414213562/w0}
.param lside  = {z0/w0}
.param cblock = {25/(w0*z0)}

* The corner caps sit 1.5 % above the lossless value, which centres the
* quadrature at f0 against the inductor loss and the DC blocks.
.param cnode  = {1.015*2.414213562/(w0*z0)}

* cmim side from area and perimeter (1.5 fF/um^2, 0.04 fF/um)
.param snode  = {(sqrt(0.0256+6e15*cnode)-0.16)/3*1e-6}
.param sblock = {(sqrt(0.0256+6e15*cblock)-0.16)/3*1e-6}

* arms
xl12  in   n2   ind       l={lmain}  q=15  f0={f0}
xl43  iso  n3   ind       l={lmain}  q=15  f0={f0}
xl14  in   iso  ind       l={lside}  q=15  f0={f0}
xl23  n2   n3   ind       l={lside}  q=15  f0={f0}

* corner caps
xc1   in   0    cap_cmim  w={snode}  l={snode}
xc2   n2   0    cap_cmim  w={snode}  l={snode}
xc3   n3   0    cap_cmim  w={snode}  l={snode}
xc4   iso  0    cap_cmim  w={snode}  l={snode}

* isolated port load, 35 ohm of contacts at w = 4 um
xrt   iso  0    0  rppd   w=4e-6     l={(z0*4e-6-70e-6)/260}

* DC blocks, 2 ohm at f0 for z0 = 50
xcb2  n2   thr  cap_cmim  w={sblock}  l={sblock}
xcb3  n3   cpl  cap_cmim  w={sblock}  l={sblock}
.ends coupler90_half
