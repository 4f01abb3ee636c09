* ------------------------------------------------------------------------------
* rusqa_ref.sp   Delta-Vbe bias reference with start-up and quad biases
* ------------------------------------------------------------------------------

.subckt rusqa_ref vdd gnd igm_i igm_q ilo_l ilo_u ief_i ief_q vbl vbu lotrim0 lotrim1

* ------------------------------------------------------------------------------
* Delta-Vbe core
* ------------------------------------------------------------------------------

* 2:1 mirror over an 8:1 pair, loop gain 1 / (1 + ln 16) at DC
* loop break point for the stability bench: the gate of xmp1, net core_gate
xmp1   core_base   core_gate   vdd        vdd   sg13_hv_pmos  w=20e-6  l=1e-6  ng=4  as=5.3e-12  ad=3.8e-12  ps=32.12e-6  pd=21.52e-6
xmp2   core_gate   core_gate   vdd        vdd   sg13_hv_pmos  w=10e-6  l=1e-6  ng=2  as=3.4e-12  ad=1.9e-12  ps=21.36e-6  pd=10.76e-6

xq1    core_base   core_base   gnd        gnd   npn13G2  Nx=1                $ 100 uA
xq2a   ptat_coll   core_base   ptat_emit  gnd   npn13G2  Nx=1                $ eight instances, 50 uA
xq2b   ptat_coll   core_base   ptat_emit  gnd   npn13G2  Nx=1
xq2c   ptat_coll   core_base   ptat_emit  gnd   npn13G2  Nx=1
xq2d   ptat_coll   core_base   ptat_emit  gnd   npn13G2  Nx=1
xq2e   ptat_coll   core_base   ptat_emit  gnd   npn13G2  Nx=1
xq2f   ptat_coll   core_base   ptat_emit  gnd   npn13G2  Nx=1
xq2g   ptat_coll   core_base   ptat_emit  gnd   npn13G2  Nx=1
xq2h   ptat_coll   core_base   ptat_emit  gnd   npn13G2  Nx=1
xre    ptat_emit   gnd         gnd        rppd  w=2e-6    l=11.23e-6       $ 1.49 kohm, Vt ln 16 at 50 uA

* Q2 collector drop, a diode and 2.7 kohm, flat in temperature
xqd2   ptat_drop   ptat_drop   ptat_coll  gnd   npn13G2  Nx=1
xrc2   core_gate   ptat_drop   gnd        rppd  w=1e-6    l=10e-6

* The bleeder keeps the zero state stable, so the reference relies on its
* start-up branch. Without it, leakage and avalanche in xq2 start the core
* at some corners and not at others. It takes 2 uA of the 100 uA.
xrb    core_base   gnd         gnd        rppd  w=0.5e-6  l=778e-6         $ 400 kohm

* ------------------------------------------------------------------------------
* Bias sum, 100 uA PTAT plus 71 uA Vbe over R
* ------------------------------------------------------------------------------

* Vbe over R
xmp3   follow_base core_gate   vdd        vdd   sg13_hv_pmos  w=10e-6  l=1e-6  ng=2  as=3.4e-12  ad=1.9e-12  ps=21.36e-6  pd=10.76e-6
xrc3   follow_base sense_coll  gnd        rppd  w=1e-6    l=40e-6          $ Vce drop
xq3    sense_coll  sense_base  gnd        gnd   npn13G2  Nx=1
xr3    sense_base  gnd         gnd        rppd  w=1e-6    l=41.52e-6       $ 10.8 kohm
xq4    ctat_coll   follow_base sense_base gnd   npn13G2  Nx=1
xrc4   bias_gate   ctat_coll   gnd        rppd  w=1e-6    l=20e-6          $ Vce drop

* PTAT share, a copy of xq1
xq5    share_coll  core_base   gnd        gnd   npn13G2  Nx=1
xqd5   share_drop  share_drop  share_coll gnd   npn13G2  Nx=1                $ Vce drop
xrc5   bias_gate   share_drop  gnd        rppd  w=1e-6    l=8e-6

* master, seven units of 25 uA
xmsum  bias_gate   bias_gate   vdd        vdd   sg13_hv_pmos  w=35e-6  l=1e-6  ng=7  as=7.4e-12  ad=7.4e-12  ps=42.96e-6  pd=42.96e-6

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

* Gm mirrors, 19 units of the bias sum and 8 of the PTAT core
* The PTAT units raise the slope to 0.2 %/K, about 9 % more current at 125 C,
* where the HBTs' fT falls. The mix holds the -40 C current of the earlier 26
* bias-sum units, so the load drop at 3.135 V and -40 C keeps its margin.
xmgi   igm_i       bias_gate   vdd        vdd   sg13_hv_pmos  w=95e-6   l=1e-6  ng=19  as=18.8e-12  ad=18.8e-12  ps=107.52e-6  pd=107.52e-6
xmgq   igm_q       bias_gate   vdd        vdd   sg13_hv_pmos  w=95e-6   l=1e-6  ng=19  as=18.8e-12  ad=18.8e-12  ps=107.52e-6  pd=107.52e-6
xmti   igm_i       core_gate   vdd        vdd   sg13_hv_pmos  w=40e-6   l=1e-6  ng=8   as=9.1e-12   ad=7.6e-12   ps=53.64e-6   pd=43.04e-6
xmtq   igm_q       core_gate   vdd        vdd   sg13_hv_pmos  w=40e-6   l=1e-6  ng=8   as=9.1e-12   ad=7.6e-12   ps=53.64e-6   pd=43.04e-6

* follower sinks, 12 units
xmfi   ief_i       bias_gate   vdd        vdd   sg13_hv_pmos  w=60e-6  l=1e-6  ng=12  as=12.9e-12  ad=11.4e-12  ps=75.16e-6  pd=64.56e-6
xmfq   ief_q       bias_gate   vdd        vdd   sg13_hv_pmos  w=60e-6  l=1e-6  ng=12  as=12.9e-12  ad=11.4e-12  ps=75.16e-6  pd=64.56e-6

* LO buffers, 16 units plus 2 on lotrim0 and 4 on lotrim1
* The 16 units copy the PTAT core, not the bias sum, so the LO-buffer tail
* rises about 17 % more by 125 C, where the pair's gain at 78 GHz falls.
xmll   ilo_l       core_gate   vdd        vdd   sg13_hv_pmos  w=80e-6  l=1e-6  ng=16  as=16.7e-12  ad=15.2e-12  ps=96.68e-6  pd=86.08e-6
xmll0  trim_l0     bias_gate   vdd        vdd   sg13_hv_pmos  w=10e-6  l=1e-6  ng=2  as=3.4e-12  ad=1.9e-12  ps=21.36e-6  pd=10.76e-6
xmsl0  trim_l0     lotrim0     ilo_l      gnd   sg13_hv_nmos  w=4e-6  l=0.5e-6  ng=1  as=1.36e-12  ad=1.36e-12  ps=8.68e-6  pd=8.68e-6
xmll1  trim_l1     bias_gate   vdd        vdd   sg13_hv_pmos  w=20e-6  l=1e-6  ng=4  as=5.3e-12  ad=3.8e-12  ps=32.12e-6  pd=21.52e-6
xmsl1  trim_l1     lotrim1     ilo_l      gnd   sg13_hv_nmos  w=4e-6  l=0.5e-6  ng=1  as=1.36e-12  ad=1.36e-12  ps=8.68e-6  pd=8.68e-6

xmlu   ilo_u       core_gate   vdd        vdd   sg13_hv_pmos  w=80e-6  l=1e-6  ng=16  as=16.7e-12  ad=15.2e-12  ps=96.68e-6  pd=86.08e-6
xmlu0  trim_u0     bias_gate   vdd        vdd   sg13_hv_pmos  w=10e-6  l=1e-6  ng=2  as=3.4e-12  ad=1.9e-12  ps=21.36e-6  pd=10.76e-6
xmsu0  trim_u0     lotrim0     ilo_u      gnd   sg13_hv_nmos  w=4e-6  l=0.5e-6  ng=1  as=1.36e-12  ad=1.36e-12  ps=8.68e-6  pd=8.68e-6
xmlu1  trim_u1     bias_gate   vdd        vdd   sg13_hv_pmos  w=20e-6  l=1e-6  ng=4  as=5.3e-12  ad=3.8e-12  ps=32.12e-6  pd=21.52e-6
xmsu1  trim_u1     lotrim1     ilo_u      gnd   sg13_hv_nmos  w=4e-6  l=0.5e-6  ng=1  as=1.36e-12  ad=1.36e-12  ps=8.68e-6  pd=8.68e-6

* ------------------------------------------------------------------------------
* Quad base biases
* ------------------------------------------------------------------------------

* Each bias is a Vbe multiplier shunt fed from the bias sum, with a PTAT
* current drawn from its base node to set the slope in temperature.

* PTAT sinks, 25 uA in
xmp4   sink_gate   core_gate   vdd        vdd   sg13_hv_pmos  w=5e-6  l=1e-6  ng=1  as=1.7e-12  ad=1.7e-12  ps=10.68e-6  pd=10.68e-6
xmn0   sink_gate   sink_gate   gnd        gnd   sg13_hv_nmos  w=4e-6  l=2e-6  ng=1  as=1.36e-12  ad=1.36e-12  ps=8.68e-6  pd=8.68e-6
xmnl   low_base    sink_gate   gnd        gnd   sg13_hv_nmos  w=0.4e-6  l=2e-6  ng=1  as=0.136e-12  ad=0.136e-12  ps=1.48e-6  pd=1.48e-6
xmnu   up_base     sink_gate   gnd        gnd   sg13_hv_nmos  w=1.05e-6  l=2e-6  ng=1  as=0.357e-12  ad=0.357e-12  ps=2.78e-6  pd=2.78e-6

* vdd share, 25 uA at 3.3 V
* Both base nodes sink a current led by vdd, so vbl and vbu rise 0.18 V per
* volt and the upper quad's Vcb follows its load at the low rail. The mirrors
* are weighted by the top resistors, so both shares are equal and the spacing,
* which sets the lower quad's Vce, stays fixed.
xrv    vdd         supply_gate gnd        rppd  w=1e-6    l=386.1e-6       $ 100 kohm, sets the share
xmnv   supply_gate supply_gate gnd        gnd   sg13_hv_nmos  w=4e-6  l=2e-6  ng=1  as=1.36e-12  ad=1.36e-12  ps=8.68e-6  pd=8.68e-6
xmvl   low_base    supply_gate gnd        gnd   sg13_hv_nmos  w=4.64e-6  l=2e-6  ng=1  as=1.578e-12  ad=1.578e-12  ps=9.96e-6  pd=9.96e-6  $ 29 uA into 17.2 kohm
xmvu   up_base     supply_gate gnd        gnd   sg13_hv_nmos  w=2.16e-6  l=2e-6  ng=1  as=0.7344e-12  ad=0.7344e-12  ps=5e-6  pd=5e-6  $ 13.5 uA into 37.0 kohm

* vbl, 1.23 Vbe, 12 units
xmpl   vbl         bias_gate   vdd        vdd   sg13_hv_pmos  w=60e-6  l=1e-6  ng=12  as=12.9e-12  ad=11.4e-12  ps=75.16e-6  pd=64.56e-6
xrla   vbl         low_base    gnd        rppd  w=1e-6    l=66.2e-6        $ 17.2 kohm
xrlb   low_base    gnd         gnd        rppd  w=1e-6    l=291.1e-6       $ 75.4 kohm, vbl 1.50 V at tt
xql    low_coll    low_base    gnd        gnd   npn13G2  Nx=1
xrlc   vbl         low_coll    gnd        rppd  w=1e-6    l=8e-6           $ Vce drop
xcl    vbl         gnd         cap_cmim   w=30e-6  l=30e-6                   $ 1.35 pF

* vbu, 2.16 Vbe, 10 units
xmpu   vbu         bias_gate   vdd        vdd   sg13_hv_pmos  w=50e-6  l=1e-6  ng=10  as=11e-12  ad=9.5e-12  ps=64.4e-6  pd=53.8e-6
xrua   vbu         up_base     gnd        rppd  w=1e-6    l=142.7e-6       $ 37.0 kohm
xrub   up_base     gnd         gnd        rppd  w=1e-6    l=123.6e-6       $ 32.0 kohm, vbu 2.45 V at tt
xqu    up_coll     up_base     gnd        gnd   npn13G2  Nx=1
xcu    vbu         gnd         cap_cmim   w=30e-6  l=30e-6                   $ 1.35 pF

* The cascode gate sits on vbl, so xqu keeps its Vce near 0.7 V whatever the
* shunt current.
xmcu   vbu         vbl         up_coll    gnd   sg13_hv_nmos  w=100e-6  l=0.5e-6  ng=1  as=34e-12  ad=34e-12  ps=200.7e-6  pd=200.7e-6

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* The kick pulls the core mirror on until the PTAT sink mirror carries
* current. Sensing the core itself avoids a release by the bias sum alone,
* which can latch on while the core is off.
xmst   start       gnd         vdd        vdd   sg13_hv_pmos  w=0.5e-6  l=20e-6  ng=1  as=0.17e-12  ad=0.17e-12  ps=1.68e-6  pd=1.68e-6
xmoff  start       sink_gate   gnd        gnd   sg13_hv_nmos  w=2e-6  l=1e-6  ng=1  as=0.68e-12  ad=0.68e-12  ps=4.68e-6  pd=4.68e-6
xmkick core_gate   start       gnd        gnd   sg13_hv_nmos  w=1e-6  l=2e-6  ng=1  as=0.34e-12  ad=0.34e-12  ps=2.68e-6  pd=2.68e-6

.ends rusqa_ref
