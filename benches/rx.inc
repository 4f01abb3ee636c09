* rx.inc   Supplies, sources, receiver and IF loads of the receiver benches

* ------------------------------------------------------------------------------
* Supplies, trim and sources
* ------------------------------------------------------------------------------

vdd    vdd 0 {vdd}
vlo    vlo 0 {vlo}

vrfp   rfs_p 0 sin(0 {rf_emf/2} {frf} 0 0 0)
vrfn   rfs_n 0 sin(0 {rf_emf/2} {frf} 0 0 180)
rrfp   rfs_p rf_p 50
rrfn   rfs_n rf_n 50
vlop   los_p 0 sin(0 {lo_emf/2} {flo} 0 0 0)
vlon   los_n 0 sin(0 {lo_emf/2} {flo} 0 0 180)
rlop   los_p lo_p 50
rlon   los_n lo_n 50

* ------------------------------------------------------------------------------
* Receiver and IF loads
* ------------------------------------------------------------------------------

.include ../top/rusqa_rx.sp
xrx    vdd vlo 0 rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n 0 vdd rusqa_rx

rlid   ifi_p ifi_n 2k
clid   ifi_p ifi_n 0.2p
rlqd   ifq_p ifq_n 2k
clqd   ifq_p ifq_n 0.2p
