* vco_ctrl: amplifier-forced resistor V-to-I driving the ring control gates
.subckt vco_ctrl vctrl ib_vco hold pctl vdd vss

* hold inverter
xmp_h holdb hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u       ; minimum, static signal
xmn_h holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u

* bias from ib_vco
xmp_bd ib_vco ib_vco vdd vdd sg13_lv_pmos w=2u l=1u         ; 2 uA reference, long L for matching
xmp_bn nbias ib_vco vdd vdd sg13_lv_pmos w=2u l=1u          ; 2 uA copy for the tail
xmn_bn nbias nbias vss vss sg13_lv_nmos w=1u l=1u           ; long L, tail reference
xmp_off node_a ib_vco vdd vdd sg13_lv_pmos w=5.4u l=1u      ; 5.4 uA offset, sets where the ring current starts

* amplifier, NMOS pair with mirrored outputs
* The output swings to both rails, so pctl can still fall when vctrl is near vdd
* and the tail of a plain five-transistor stage would sit too high.
* The pair is degenerated, so the loop gain is set by the resistor at every corner
* and a small compensation cap leaves enough slew to settle soon after hold.
xmn_ta tail_a nbias vss vss sg13_lv_nmos w=1.5u l=1u        ; 3 uA per side
xmn_tb tail_b nbias vss vss sg13_lv_nmos w=1.5u l=1u
xr_deg tail_a tail_b vss rppd w=0.5u l=95u b=0              ; 50 kOhm, gm about 25 uS
xmn_a da vctrl tail_a vss sg13_lv_nmos w=4u l=0.5u          ; wide, weak inversion keeps vgs low
xmn_b db node_a tail_b vss sg13_lv_nmos w=4u l=0.5u
xmp_a da da vdd vdd sg13_lv_pmos w=1u l=1u                  ; long L, low systematic offset
xmp_b db db vdd vdd sg13_lv_pmos w=1u l=1u
xmp_ac dn da vdd vdd sg13_lv_pmos w=1u l=1u
xmn_nd dn dn vss vss sg13_lv_nmos w=1u l=1u
xmn_no pctl dn vss vss sg13_lv_nmos w=1u l=1u               ; unity mirror, pulls pctl down
xmp_bo pctl db vdd vdd sg13_lv_pmos w=1u l=1u               ; unity mirror, pulls pctl up
xc_comp pctl vss cap_cmim w=13u l=13u                       ; 250 fF, with the ring gates sets the dominant pole

* forced resistor
xmp_1 node_a pctl vdd vdd sg13_lv_pmos w=4.5u l=0.5u        ; matches one ring control device
xr node_a vss vss rppd w=0.5u l=90u b=0                     ; 47 kOhm sets Kvco

* hold clamps every internal node to a rail
xmp_hp pctl holdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u       ; stops the ring control current
xmp_hb ib_vco holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u     ; minimum, static clamps
xmn_hn nbias hold vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn_ht tail_a hold vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_ha da holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmp_hd db holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn_hm dn hold vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends vco_ctrl
