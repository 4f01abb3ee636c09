* ------------------------------------------------------------------------------
* hier.sp   Two-level netlist for the probe tests
* ------------------------------------------------------------------------------

.subckt leafpair c1 c2 b e gnd
xqa    c1 b  e gnd npn13G2 Nx=1
xqb    c2 b  e gnd npn13G2 Nx=1
xqc    c1 b  inner gnd npn13G2 Nx=1
xri    inner gnd gnd rppd w=1e-6 l=1e-6
xr     e  gnd gnd rppd w=1e-6 l=1e-6
.ends leafpair

.subckt rusqa_core vdd gnd in
xpair  vdd mid in tail gnd leafpair
xqu1   vdd in  mid gnd npn13G2 Nx=1
.ends rusqa_core

.subckt rusqa_top vdd gnd in
xcore  vdd gnd in rusqa_core
.ends rusqa_top
