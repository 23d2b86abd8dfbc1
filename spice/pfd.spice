* pfd: tri-state phase-frequency detector with a delayed reset

* resettable flip-flop, D tied high
.subckt pfd_flop clk rst rstb q vdd vss

* local clocks
xmp_c1 clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u          ; twice the NMOS for equal edges
xmn_c1 clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_c2 clkd clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_c2 clkd clkb vss vss sg13_lv_nmos w=0.3u l=0.13u

* master: loads a one while clk is low
* The load device takes the twice-inverted clock, so the master changes only
* after the slave gate has closed on the falling edge.
xmp_load master clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; D tied high
xmp_mn1 masterb master vdd vdd sg13_lv_pmos w=0.6u l=0.13u   ; NAND with rstb
xmp_mn2 masterb rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_mn1 masterb rstb mstack vss sg13_lv_nmos w=0.6u l=0.13u   ; reset on top, so mstack sits at vss in sleep
xmn_mn2 mstack master vss vss sg13_lv_nmos w=0.6u l=0.13u
xmp_mf masterf masterb vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; minimum, keeper only
xmn_mf masterf masterb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn_mg master clk masterf vss sg13_lv_nmos w=0.3u l=0.13u    ; keeper gate, closed while clk is low
xmp_mg master clkb masterf vdd sg13_lv_pmos w=0.3u l=0.13u

* slave: follows the master while clk is high
xmn_sg slave clk masterb vss sg13_lv_nmos w=0.6u l=0.13u     ; transfer gate
xmp_sg slave clkb masterb vdd sg13_lv_pmos w=0.6u l=0.13u
xmp_sn1 qn slave vdd vdd sg13_lv_pmos w=1.2u l=0.13u         ; NOR with rst, two-high PMOS stack
xmp_sn2 q rst qn vdd sg13_lv_pmos w=1.2u l=0.13u
xmn_sn1 q slave vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn_sn2 q rst vss vss sg13_lv_nmos w=1.2u l=0.13u       ; fast reset edge
xmp_sf slavef q vdd vdd sg13_lv_pmos w=0.3u l=0.13u          ; minimum, keeper only
xmn_sf slavef q vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn_skg slave clkb slavef vss sg13_lv_nmos w=0.3u l=0.13u    ; keeper gate, closed while clk is high
xmp_skg slave clk slavef vdd sg13_lv_pmos w=0.3u l=0.13u
.ends pfd_flop

* complementary pump drive with its crossing near mid-rail
.subckt pfd_drive q out outb vdd vss
xmp_a qb q vdd vdd sg13_lv_pmos w=1u l=0.13u                 ; drives the inverter and the pass gate
xmn_a qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_b out qb vdd vdd sg13_lv_pmos w=1u l=0.13u               ; one pump switch gate and route
xmn_b out qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmn_t outb vdd qb vss sg13_lv_nmos w=0.5u l=0.13u            ; always-on gate matches the inverter delay
xmp_t outb vss qb vdd sg13_lv_pmos w=1u l=0.13u
xmp_k1 out outb vdd vdd sg13_lv_pmos w=0.3u l=0.26u          ; weak cross-coupled pair pulls the crossing to mid-rail
xmn_k1 out outb vss vss sg13_lv_nmos w=0.3u l=0.26u
xmp_k2 outb out vdd vdd sg13_lv_pmos w=0.3u l=0.26u
xmn_k2 outb out vss vss sg13_lv_nmos w=0.3u l=0.26u
.ends pfd_drive

.subckt pfd ref_ck fb_ck hold up upb dn dnb vdd vss

xflop_up ref_ck rst rstb qup vdd vss pfd_flop
xflop_dn fb_ck rst rstb qdn vdd vss pfd_flop

* both high
xmp_a1 both qup vdd vdd sg13_lv_pmos w=2u l=0.13u          ; strong against the delay resistor
xmp_a2 both qdn vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn_a1 both qup astack vss sg13_lv_nmos w=2u l=0.13u
xmn_a2 astack qdn vss vss sg13_lv_nmos w=2u l=0.13u

* Part of the reset delay is RC, because an RC step into a gate threshold moves
* less with process, supply and temperature than a chain of gates does.
xrd both bothd vss rppd w=0.5u l=12u b=0                     ; about 6.5 kOhm, reset pulse 230 to 470 ps over corners
xcd bothd vss cap_cmim w=3u l=3u                              ; 14 fF

* reset while both are high or hold is asserted
xmp_h holdb hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u         ; hold is static, small is enough
xmn_h holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_r1 rst bothd vdd vdd sg13_lv_pmos w=3u l=0.13u           ; drives the reset of both flip-flops
xmp_r2 rst holdb vdd vdd sg13_lv_pmos w=3u l=0.13u
xmn_r1 rst holdb rstack vss sg13_lv_nmos w=3u l=0.13u        ; hold on top, so rstack sits at vss in sleep
xmn_r2 rstack bothd vss vss sg13_lv_nmos w=3u l=0.13u
xmp_rb rstb rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u          ; two master NAND gates
xmn_rb rstb rst vss vss sg13_lv_nmos w=0.6u l=0.13u

* pump drive
xdrive_up qup up upb vdd vss pfd_drive
xdrive_dn qdn dn dnb vdd vss pfd_drive
.ends pfd
