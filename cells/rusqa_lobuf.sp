* ------------------------------------------------------------------------------
* rusqa_lobuf.sp   LO buffer with step-up to the quad bases
* ------------------------------------------------------------------------------

.include ../models/ind.sp
.subckt rusqa_lobuf vlo gnd in_p in_n out_p out_n ibias vb lstep=11p

* ------------------------------------------------------------------------------
* Bias replica
* ------------------------------------------------------------------------------
* The pair bases sit at the replica voltage, so the tail current follows
* ibias through the ratio of xrrep to xrtail (about 21 times ibias with
* the LO on, the tail near 0.29 V). The tail sits that high to keep the
* pair's Vce under 1.45 V at the fast corners and the top rails.
xqrep    ibias   ibias   rep     gnd     npn13G2   Nx=1
xrrep    rep     gnd     gnd             rppd      w=1e-6      l=2.17e-6
xcrep    ibias   gnd                     cap_cmim  w=15e-6     l=15e-6

* ------------------------------------------------------------------------------
* Input attenuator
* ------------------------------------------------------------------------------
* about 60 ohm per side, 0.14 V per side at the bases from 0 dBm
* At the slow corners the pair does not switch fully and its swing follows
* the base drive, so the attenuator passes as much as the Vce limit allows.
xrinp    in_p    base_p  gnd             rppd      w=10e-6     l=0.55e-6
xrinn    in_n    base_n  gnd             rppd      w=10e-6     l=0.55e-6
xrshp    base_p  ibias   gnd             rppd      w=10e-6     l=2.2e-6    $ 0.14 V a side
xrshn    base_n  ibias   gnd             rppd      w=10e-6     l=2.2e-6

* ------------------------------------------------------------------------------
* Pair and tail
* ------------------------------------------------------------------------------
xqp1     coll_p  base_p  tail    gnd     npn13G2   Nx=1
xqp2     coll_p  base_p  tail    gnd     npn13G2   Nx=1
xqp3     coll_p  base_p  tail    gnd     npn13G2   Nx=1
xqp4     coll_p  base_p  tail    gnd     npn13G2   Nx=1
xqn1     coll_n  base_n  tail    gnd     npn13G2   Nx=1
xqn2     coll_n  base_n  tail    gnd     npn13G2   Nx=1
xqn3     coll_n  base_n  tail    gnd     npn13G2   Nx=1
xqn4     coll_n  base_n  tail    gnd     npn13G2   Nx=1

xrtail   tail    gnd     gnd             rppd      w=20e-6     l=1.65e-6
* The tail is bypassed so that the emitters stay still at twice the LO.
* Without it the ripple lowers the emitter just when a detuned tank
* peaks the collector, which costs Vce margin at the ff corners.
xctail   tail    gnd                     cap_cmim  w=18e-6     l=18e-6

* ------------------------------------------------------------------------------
* Collector tanks
* ------------------------------------------------------------------------------
xltankp  coll_p  vlo                     ind       l=22.5p
xltankn  coll_n  vlo                     ind       l=22.5p

* ------------------------------------------------------------------------------
* Coupling and step-up
* ------------------------------------------------------------------------------
xccp     coll_p  mid_p                   cap_cmim  w=23.1e-6   l=23.1e-6
xccn     coll_n  mid_n                   cap_cmim  w=23.1e-6   l=23.1e-6

* The step-up is tuned above the LO at tt, so the fast corners fall off
* resonance and the slow ones move onto it. lstep sets the swing at the
* quad bases, about 0.02 V per pH at tt and the fast corners and almost
* nothing at ss_hot, and it moves this level's phase about 5 degrees
* per pH.
xlstepp  mid_p   out_p                   ind       l={lstep}
xlstepn  mid_n   out_n                   ind       l={lstep}

* ------------------------------------------------------------------------------
* Quad bias and common-mode damping
* ------------------------------------------------------------------------------
* A centre-tapped shunt inductor resonates the quad bases for the LO and
* feeds them vb. Its centre is damped to ground by a series RC tuned to
* 78 GHz, because for common-mode LO the quads are emitter followers into
* capacitive emitter nodes, with a negative input resistance that makes the
* buffer and quads oscillate when left undamped.
xlctp    out_p   ctr                     ind       l=200p
xlctn    out_n   ctr                     ind       l=200p
xrfeed   ctr     vb      gnd             rppd      w=1e-6      l=0.88e-6
xrdamp   ctr     damp    gnd             rppd      w=10e-6     l=0.5e-6
xcdamp   damp    gnd                     cap_cmim  w=5.2e-6    l=5.2e-6

* ------------------------------------------------------------------------------
* Common-mode trap at twice the LO
* ------------------------------------------------------------------------------
* The switching quads draw about 5 mA per side at twice the LO, all common
* mode. Each 20 fF cap in series with twice the centre inductor resonates
* near 155 GHz and shorts it, while the differential LO sees only the caps.
xctrapp  out_p   trap                    cap_cmim  w=3.65e-6   l=3.65e-6
xctrapn  out_n   trap                    cap_cmim  w=3.65e-6   l=3.65e-6
xltrap   trap    gnd                     ind       l=26p

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
* estimated route to the quad bases
cwirep   out_p   gnd                     10f
cwiren   out_n   gnd                     10f

.ends rusqa_lobuf
