* twolo.inc   Mixer with the RF coupler and two LO sources

* The LO sources reach the buffers through 1 pF DC blocks, as they do
* through the LO coupler.

vdd    vdd 0 {vdd}
vlo    vlo 0 {vlo}

vrfp   rfs_p 0 sin(0 {rf_emf/2} {frf} 0 0 0)
vrfn   rfs_n 0 sin(0 {rf_emf/2} {frf} 0 0 180)
rrfp   rfs_p rf_p 50
rrfn   rfs_n rf_n 50

vl0p   l0s_p 0 sin(0 {lo_emf/2} {flo} 0 0 0)
vl0n   l0s_n 0 sin(0 {lo_emf/2} {flo} 0 0 180)
rl0p   l0s_p l0b_p 50
rl0n   l0s_n l0b_n 50
xc0p   l0b_p lo0_p cap_cmim w=26e-6 l=26e-6
xc0n   l0b_n lo0_n cap_cmim w=26e-6 l=26e-6
vl9p   l9s_p 0 sin(0 {lo_emf/2} {flo} 0 0 {-lo_phase})
vl9n   l9s_n 0 sin(0 {lo_emf/2} {flo} 0 0 {180-lo_phase})
rl9p   l9s_p l9b_p 50
rl9n   l9s_n l9b_n 50
xc9p   l9b_p lo90_p cap_cmim w=26e-6 l=26e-6
xc9n   l9b_n lo90_n cap_cmim w=26e-6 l=26e-6

.include ../top/rusqa.sp
.include ../models/coupler90.sp
xcrf   rf_p rf_n rfi_p rfi_n rfq_p rfq_n coupler90 f0=156.2e9
xmix   vdd vlo 0 rfi_p rfi_n rfq_p rfq_n lo0_p lo0_n lo90_p lo90_n
+      ifi_p ifi_n ifq_p ifq_n 0 vdd rusqa

rlid   ifi_p ifi_n 2k
clid   ifi_p ifi_n 0.2p
rlqd   ifq_p ifq_n 2k
clqd   ifq_p ifq_n 0.2p
