* vco_ctrl: amplifier-forced resistor V-to-I driving the ring control gates
.subckt vco_ctrl vctrl ib_vco hold pctl vdd vss

* hold inverter
xmp_h holdb hold vdd vdd sg13_lv_pmos w=0.6u l=0.5u        ; long L, off with vdd across it in sleep
xmn_h holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u

* bias from ib_vco
xmp_bd ib_vco ib_vco vdd vdd sg13_lv_pmos w=2u l=1u         ; 2 uA reference, long L for matching
xmp_bn nbias ib_vco vdd vdd sg13_lv_pmos w=2u l=1u          ; 2 uA copy for the tail
xmn_bn nbias nbias vss vss sg13_lv_nmos w=1u l=1u           ; long L, tail reference
xmp_off node_a ib_vco vdd vdd sg13_lv_pmos w=5.4u l=1u      ; 5.4 uA offset, sets where the ring current starts

* Floor. A copy of 5.7 uA across two resistors like the forcing one gives vfloor,
* and a second input device on vctrl's side makes the amplifier force the larger
* of vctrl and vfloor. The ring then keeps 0.3 uA of reference current (5.7 less
* the 5.4 uA offset) whatever vctrl does, and the floor rests on ratios alone.
xmp_fl vfloor ib_vco vdd vdd sg13_lv_pmos w=2.85u l=1u      ; half of 5.7 uA into twice the resistance
xr_fl1 vfloor floor_mid vss rppd w=0.5u l=90u b=0           ; two of the 47 kOhm forcing resistor
xr_fl2 floor_mid vss vss rppd w=0.5u l=90u b=0

* Clamp. At the slow corner the pair has almost no current at the floor's common
* mode, so after hold pctl would take microseconds to come down from vdd. A
* ring-sized diode at 0.3 uA and a level shift below it let xmp_cl pull pctl
* down to that level at once, and it is off whenever the ring runs above it.
xmp_fd pfloor pfloor vdd vdd sg13_lv_pmos w=4.5u l=0.5u     ; matches one ring control device
xmp_fs pshift pshift pfloor vdd sg13_lv_pmos w=1u l=0.5u
xmn_fc pshift nbias vss vss sg13_lv_nmos w=0.3u l=2u        ; 0.3 uA from the 2 uA tail reference
xmp_cl vss pshift pctl vdd sg13_lv_pmos w=1u l=0.5u         ; matches xmp_fs

* amplifier, NMOS pair with mirrored outputs
* The output swings to both rails, so pctl can still fall when vctrl is near vdd
* and the tail of a plain five-transistor stage would sit too high.
* The pair is degenerated, so the loop gain is set by the resistor at every corner
* and a small compensation cap leaves enough slew to settle soon after hold.
xmn_ta tail_a nbias vss vss sg13_lv_nmos w=1.5u l=1u        ; 3 uA per side
xmn_tb tail_b nbias vss vss sg13_lv_nmos w=1.5u l=1u
xr_deg tail_a tail_b vss rppd w=0.5u l=95u b=0              ; 50 kOhm, gm about 25 uS
xmn_a da vctrl tail_a vss sg13_lv_nmos w=4u l=0.5u          ; wide, weak inversion keeps vgs low
xmn_fa da vfloor tail_a vss sg13_lv_nmos w=4u l=0.5u        ; floor input, matches xmn_a
xmn_b db node_a tail_b vss sg13_lv_nmos w=4u l=0.5u
xmp_a da da vdd vdd sg13_lv_pmos w=4u l=0.5u                ; wide loads near weak inversion, 0.51 V at slow,
xmp_b db db vdd vdd sg13_lv_pmos w=4u l=0.5u                ; leave the pair 0.15 V at vctrl = 0.85 V
xmp_ac dn da vdd vdd sg13_lv_pmos w=4u l=0.5u
xmn_nd dn dn nd_foot vss sg13_lv_nmos w=1.5u l=1.5u         ; larger area, this mirror led the offset
xmn_no pctl dn no_foot vss sg13_lv_nmos w=1.5u l=1.5u       ; unity mirror, pulls pctl down
xmn_ndsw nd_foot holdb vss vss sg13_lv_nmos w=2u l=0.13u    ; foot switches, stack the pull-down while held
xmn_nosw no_foot holdb vss vss sg13_lv_nmos w=2u l=0.13u
xmp_bo pctl db vdd vdd sg13_lv_pmos w=4u l=0.5u             ; unity mirror, pulls pctl up
xc_comp pctl vss cap_cmim w=13u l=13u                       ; 250 fF, with the ring gates sets the dominant pole

* forced resistor
xmp_1 node_a pctl vdd vdd sg13_lv_pmos w=4.5u l=0.5u        ; matches one ring control device
xr node_a vss vss rppd w=0.5u l=90u b=0                     ; 47 kOhm sets Kvco

* Hold clamps every internal node to a rail. The pair's tails go to vdd rather
* than vss: with their drains at vdd too the wide pair has nothing across it.
xmp_hp pctl holdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u       ; stops the ring control current
xmp_hb ib_vco holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u     ; minimum, static clamps
xmn_hn nbias hold vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_ht tail_a holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmp_htb tail_b holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmp_ha da holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmp_hd db holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn_hm dn hold vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_hf pfloor holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmp_hs pshift holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* The pull-down's foot sits between two off devices in sleep and drifts a tenth of
* a volt off vss when cold, so it is parked at vss.
xmn_hnf no_foot hold vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends vco_ctrl
