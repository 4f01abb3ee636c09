* ------------------------------------------------------------------------------
* ind.sp   lumped on-chip inductor with fixed Q
* ------------------------------------------------------------------------------

* Series loss is set so that Q equals q at f0 and rises with frequency below it.
.subckt ind a b l=100p q=15 f0=78e9
rs   a    mid  {6.283185307*f0*l/q}
ls   mid  b    {l}
.ends ind
