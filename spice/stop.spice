* stop: a disable that waits for clk_out to fall

* A flip-flop on the falling edge of clk_out samples not en, so hold rises just
* after clk_out falls, half a VCO period before div2 could toggle again, and run
* keeps the bias and the ring going until then. hold_raw from the bias still
* asserts hold at once. Once hold_raw has been high for a while the master
* follows not en with no clock, which is how the macro sleeps and wakes.
* Logic PMOS use L = 0.3u and NMOS the minimum length: at 85 C a longer NMOS
* leaks more here, not less.
.subckt stop en clk_out hold_raw hold run vdd vss

* enable inverter
xmp_en enb en vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xmn_en enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* slave clocks from clk_out
xmp_ckb ckb clk_out vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xmn_ckb ckb clk_out vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_ck ck ckb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xmn_ck ck ckb vss vss sg13_lv_nmos w=0.3u l=0.13u

* hold_raw late: rises several ns after hold_raw, falls at once
xmp_hrb hrb hold_raw vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xmn_hrb hrb hold_raw vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_hrl hrl hrb vdd vdd sg13_lv_pmos w=0.15u l=4u            ; weak, sets the delay with the cap
xmn_hrl hrl hrb vss vss sg13_lv_nmos w=0.6u l=0.13u          ; fast fall
xmp_hcap vdd hrl vdd vdd sg13_lv_pmos w=2u l=2u              ; about 30 fF, no voltage across it in sleep

* master clocks, transparent while ck or hrl is high
* The master takes ck, two gates after clk_out, so on a rising edge of clk_out
* the slave has closed before the master's new value reaches it.
xmp_gb1 gb_mid ck vdd vdd sg13_lv_pmos w=0.6u l=0.3u         ; ck on top, so gb_mid sits at vdd in sleep
xmp_gb2 gb hrl gb_mid vdd sg13_lv_pmos w=0.6u l=0.3u
xmn_gb1 gb ck vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn_gb2 gb hrl vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_g g gb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xmn_g g gb vss vss sg13_lv_nmos w=0.3u l=0.13u

* master latch, m = not en
xmn_t1 enb g m vss sg13_lv_nmos w=0.3u l=0.13u
xmp_t1 enb gb m vdd sg13_lv_pmos w=0.6u l=0.3u
xmp_mb mb m vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xmn_mb mb m vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_mk mk mb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xmn_mk mk mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn_t2 mk gb m vss sg13_lv_nmos w=0.3u l=0.13u
xmp_t2 mk g m vdd sg13_lv_pmos w=0.6u l=0.3u

* weak pulls toward sleep while en is low, far weaker than the keepers
xmp_mset m en vdd vdd sg13_lv_pmos w=0.15u l=1u
xmp_hset hrl en vdd vdd sg13_lv_pmos w=0.15u l=1u
xmn_sset sb enb vss vss sg13_lv_nmos w=0.15u l=1u

* slave latch, transparent while clk_out is low
xmn_t3 mb ckb sb vss sg13_lv_nmos w=0.3u l=0.13u
xmp_t3 mb ck sb vdd sg13_lv_pmos w=0.6u l=0.3u
xmp_st stopped sb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xmn_st stopped sb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_sk sk stopped vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xmn_sk sk stopped vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn_t4 sk ck sb vss sg13_lv_nmos w=0.3u l=0.13u
xmp_t4 sk ckb sb vdd sg13_lv_pmos w=0.6u l=0.3u

* en low for long
* A stop normally ends within one and a half clk_out periods. late takes a few
* hundred ns to rise and then turns the bias off whatever the flip-flop holds, so
* a ring that has stopped with clk_out high cannot keep the macro awake. It also
* makes the sleep state the only operating point with en low.
xmp_ed ed en vdd vdd sg13_lv_pmos w=0.15u l=10u              ; weak, sets the time with the cap
xmn_ed ed en vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_edcap vdd ed vdd vdd sg13_lv_pmos w=4u l=4u              ; about 0.15 pF, no voltage across it in sleep
xmp_edb edb ed vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xmn_edb edb ed vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_late late edb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xmn_late late edb vss vss sg13_lv_nmos w=0.3u l=0.13u

* bias enable, run = not (stopped or late)
* Both PMOS are off in sleep, so the node between them is parked at vss.
xmp_r1 r_mid late vdd vdd sg13_lv_pmos w=1.2u l=0.3u         ; two in series
xmp_r2 run stopped r_mid vdd sg13_lv_pmos w=1.2u l=0.3u
xmn_r1 run late vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn_r2 run stopped vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn_rpark r_mid late vss vss sg13_lv_nmos w=0.3u l=0.13u

* hold = stopped or hold_raw, parked as above
xmp_o1 o_mid stopped vdd vdd sg13_lv_pmos w=1.2u l=0.3u       ; two in series
xmp_o2 holdn hold_raw o_mid vdd sg13_lv_pmos w=1.2u l=0.3u
xmn_o1 holdn stopped vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn_o2 holdn hold_raw vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn_opark o_mid stopped vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_hold hold holdn vdd vdd sg13_lv_pmos w=2u l=0.13u        ; 40 fF of wire and gates in under 1 ns
xmn_hold hold holdn vss vss sg13_lv_nmos w=0.5u l=0.13u
* With en low ngspice's operating point failed at slow (gmin and source stepping
* both lost the latches' state) until the weak pulls above were added and these
* nodes were started at vss. Neither alone was enough in every bench.
.nodeset v(run)=0 v(mb)=0 v(sb)=0 v(gb)=0 v(hrb)=0 v(holdn)=0 v(edb)=0
.ends stop
