* ------------------------------------------------------------------------------
* rusqa_ifbuf.sp   IF emitter followers with bias sinks
* ------------------------------------------------------------------------------

.subckt rusqa_ifbuf vdd gnd in_p in_n out_p out_n ibias

* ------------------------------------------------------------------------------
* Followers
* ------------------------------------------------------------------------------

* Each follower is twelve instances for the 1.3 mV offset share. The area
* spread also moves each instance's emitter resistance, so eight are not enough.

* follower p
xrcp  vdd    colp   gnd           rppd      w=4e-6  l=1.3e-6  ; 100 ohm, Vce 0.15 V lower
xq1a  colp   in_p   out_p  gnd    npn13G2   Nx=1
xq1b  colp   in_p   out_p  gnd    npn13G2   Nx=1
xq1c  colp   in_p   out_p  gnd    npn13G2   Nx=1
xq1d  colp   in_p   out_p  gnd    npn13G2   Nx=1
xq1e  colp   in_p   out_p  gnd    npn13G2   Nx=1
xq1f  colp   in_p   out_p  gnd    npn13G2   Nx=1
xq1g  colp   in_p   out_p  gnd    npn13G2   Nx=1
xq1h  colp   in_p   out_p  gnd    npn13G2   Nx=1
xq1i  colp   in_p   out_p  gnd    npn13G2   Nx=1
xq1j  colp   in_p   out_p  gnd    npn13G2   Nx=1
xq1k  colp   in_p   out_p  gnd    npn13G2   Nx=1
xq1l  colp   in_p   out_p  gnd    npn13G2   Nx=1

* follower n
xrcn  vdd    coln   gnd           rppd      w=4e-6  l=1.3e-6  ; 100 ohm, Vce 0.15 V lower
xq2a  coln   in_n   out_n  gnd    npn13G2   Nx=1
xq2b  coln   in_n   out_n  gnd    npn13G2   Nx=1
xq2c  coln   in_n   out_n  gnd    npn13G2   Nx=1
xq2d  coln   in_n   out_n  gnd    npn13G2   Nx=1
xq2e  coln   in_n   out_n  gnd    npn13G2   Nx=1
xq2f  coln   in_n   out_n  gnd    npn13G2   Nx=1
xq2g  coln   in_n   out_n  gnd    npn13G2   Nx=1
xq2h  coln   in_n   out_n  gnd    npn13G2   Nx=1
xq2i  coln   in_n   out_n  gnd    npn13G2   Nx=1
xq2j  coln   in_n   out_n  gnd    npn13G2   Nx=1
xq2k  coln   in_n   out_n  gnd    npn13G2   Nx=1
xq2l  coln   in_n   out_n  gnd    npn13G2   Nx=1

* ------------------------------------------------------------------------------
* Sinks
* ------------------------------------------------------------------------------

* mirror input, 1.08 to 1.24 V at 0.3 mA
xm0   ibias  ibias  gnd  gnd  sg13_hv_nmos  w=20e-6  l=1e-6  ng=1  as=6.8e-12  ad=6.8e-12  ps=40.68e-6  pd=40.68e-6

* 1:5 into out_p
xm1a  out_p  ibias  gnd  gnd  sg13_hv_nmos  w=20e-6  l=1e-6  ng=1  as=6.8e-12  ad=6.8e-12  ps=40.68e-6  pd=40.68e-6
xm1b  out_p  ibias  gnd  gnd  sg13_hv_nmos  w=20e-6  l=1e-6  ng=1  as=6.8e-12  ad=6.8e-12  ps=40.68e-6  pd=40.68e-6
xm1c  out_p  ibias  gnd  gnd  sg13_hv_nmos  w=20e-6  l=1e-6  ng=1  as=6.8e-12  ad=6.8e-12  ps=40.68e-6  pd=40.68e-6
xm1d  out_p  ibias  gnd  gnd  sg13_hv_nmos  w=20e-6  l=1e-6  ng=1  as=6.8e-12  ad=6.8e-12  ps=40.68e-6  pd=40.68e-6
xm1e  out_p  ibias  gnd  gnd  sg13_hv_nmos  w=20e-6  l=1e-6  ng=1  as=6.8e-12  ad=6.8e-12  ps=40.68e-6  pd=40.68e-6

* 1:5 into out_n
xm2a  out_n  ibias  gnd  gnd  sg13_hv_nmos  w=20e-6  l=1e-6  ng=1  as=6.8e-12  ad=6.8e-12  ps=40.68e-6  pd=40.68e-6
xm2b  out_n  ibias  gnd  gnd  sg13_hv_nmos  w=20e-6  l=1e-6  ng=1  as=6.8e-12  ad=6.8e-12  ps=40.68e-6  pd=40.68e-6
xm2c  out_n  ibias  gnd  gnd  sg13_hv_nmos  w=20e-6  l=1e-6  ng=1  as=6.8e-12  ad=6.8e-12  ps=40.68e-6  pd=40.68e-6
xm2d  out_n  ibias  gnd  gnd  sg13_hv_nmos  w=20e-6  l=1e-6  ng=1  as=6.8e-12  ad=6.8e-12  ps=40.68e-6  pd=40.68e-6
xm2e  out_n  ibias  gnd  gnd  sg13_hv_nmos  w=20e-6  l=1e-6  ng=1  as=6.8e-12  ad=6.8e-12  ps=40.68e-6  pd=40.68e-6

.ends rusqa_ifbuf
