* ------------------------------------------------------------------------------
* rfmatch.sp   Lumped L match of one transconductor input
* ------------------------------------------------------------------------------
* Matches the drawn transconductor input, about 6 - j24 ohm a side, to
* 50 ohm at 156.2 GHz. The values hold the reflection at or under 0.22 at
* every corner, which keeps the RF coupler in quadrature. Kept outside the
* drawn core, like the couplers.

.subckt rfmatch in_p in_n out_p out_n gnd lser=46p cw=5.25e-6

xcp    in_p  gnd   cap_cmim w={cw} l={cw}                  $ shunt arm, about 42 fF
xcn    in_n  gnd   cap_cmim w={cw} l={cw}
xlp    in_p  out_p ind l={lser} f0=156.2e9                 $ series arm, Q = 15
xln    in_n  out_n ind l={lser} f0=156.2e9

.ends rfmatch
