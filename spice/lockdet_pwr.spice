* lockdet_pwr: the lock detector's switched rail and its ready isolation

* The detector's cells leak about 1.3 uA at fast and 85 C, more than the whole
* disabled-current budget, so they sit on vddd_sw, which a thick-oxide header
* cuts and a pull-down grounds while run is low. ready is built on the always-on
* vdd from ready_raw and en. ready_raw is grounded while run is low, so no gate
* on vdd sees a mid-rail input from the unpowered detector.
* Logic PMOS use L = 0.3u, as in the stop block, to cut their leakage at 85 C.
.subckt lockdet_pwr en run ready_raw ready vddd vddd_sw vdd vss

* enable inverter, parks the isolation gate's stack node
xmp_en enb en vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xmn_en enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* run inverter, drives the header gate and the clamps
* The rail follows run, not en, so it drops only once the stop block has raised
* hold. An en pulse shorter than a clk_out period leaves the rail up, and the
* detector's own reset on en clears it.
xmp_run runb run vdd vdd sg13_lv_pmos w=2u l=0.3u     ; header gate (about 0.2 pF) within a few ns
xmn_run runb run vss vss sg13_lv_nmos w=1u l=0.13u

* header, on while run is high
* A thick-oxide device leaks under 0.1 nA per 10 um at fast and 85 C, a
* thin-oxide one at L = 0.13u over 30 nA, so the width costs no leakage.
xmp_sw vddd_sw runb vddd vddd sg13_hv_pmos w=100u l=0.45u ng=10   ; about 270 Ohm at slow, 6 mV at the detector's 23 uA

* rail decoupling, discharged with the rail
xc_sw vddd_sw vss cap_cmim w=36u l=36u               ; 2 pF, carries the clock-edge charge, droop about 60 mV at slow

* rail and output clamps while run is low
xmn_rail vddd_sw runb vss vss sg13_lv_nmos w=1u l=0.13u   ; 2 pF and the cells to vss within 20 ns
xmn_raw ready_raw runb vss vss sg13_lv_nmos w=0.3u l=0.13u

* isolation gate on vdd, ready = en and ready_raw
* en's device sits next to nready, so while en is low there is no path down
* from nready whatever ready_raw does.
xmp_ia nready en vdd vdd sg13_lv_pmos w=1.2u l=0.13u    ; ready low within 1 ns of en at slow; on in sleep, so no leakage cost
xmp_ib nready ready_raw vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xmn_ia nready en stack vss sg13_lv_nmos w=0.6u l=0.13u
xmn_ib stack ready_raw vss vss sg13_lv_nmos w=0.6u l=0.13u
xmn_is stack enb vss vss sg13_lv_nmos w=0.3u l=0.13u     ; parks the stack node while en is low

* output driver, 100 fF load
xmp_out ready nready vdd vdd sg13_lv_pmos w=2u l=0.3u
xmn_out ready nready vss vss sg13_lv_nmos w=2u l=0.13u    ; with xmp_ia, sets ready's fall after en
.ends lockdet_pwr
