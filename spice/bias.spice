* bias: weak-inversion beta-multiplier reference with start-up, bias_ok and supply lockout
.subckt bias en ib_cp ib_vco ib_buf hold vdd vss

* enable buffer
xmp_enb enb en vdd vdd sg13_lv_pmos w=0.6u l=0.2u               ; 0.2u halves PMOS leakage at 85 C
xmn_enb enb en vss vss sg13_lv_nmos w=0.3u l=0.13u              ; minimum
xmp_enbuf enbuf enb vdd vdd sg13_lv_pmos w=1u l=0.2u            ; drives fourteen gates
xmn_enbuf enbuf enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* PMOS mirror with low-voltage cascodes
xmp_1 pdrain1 pgate vdd vdd sg13_lv_pmos w=5u l=1u              ; 2.5 uA unit, small gate area for start-up speed
xmp_1c cascode pcascode pdrain1 vdd sg13_lv_pmos w=20u l=0.5u   ; wide, 0.2 V across the copy at every corner
xmp_2 pdrain2 pgate vdd vdd sg13_lv_pmos w=5u l=1u              ; matches xmp_1
xmp_2c pgate pcascode pdrain2 vdd sg13_lv_pmos w=20u l=0.5u     ; matches xmp_1c
xmp_pcb pcascode pcascode vdd vdd sg13_lv_pmos w=1u l=2u        ; one threshold plus 0.2 V below vdd
xmn_pcb pcascode enbuf vss vss sg13_lv_nmos w=0.15u l=10u       ; about 1 uA, needs no core current

* weak-inversion pair, cascoded from the cascode line
xmn_1c cascode cascode source1 vss sg13_lv_nmos w=10u l=0.13u   ; same kind as the follower, holds xmn_1 in saturation
xmn_1 source1 ngate vss vss sg13_lv_nmos w=40u l=1u ng=2        ; W/L 40 at 2.5 uA is weak inversion
xmn_cut pgate enbuf drain2 vss sg13_lv_nmos w=4u l=0.13u        ; cuts the wide pair off vdd while disabled, 20 mV drop
xmn_2c drain2 cascode source2 vss sg13_lv_nmos w=20u l=0.13u ng=2  ; narrower than K x xmn_1c, leaves headroom at the slow corner
xmn_2 source2 ngate rtop vss sg13_lv_nmos w=320u l=1u ng=16     ; K = 8
xr_core rtop rbottom vss rsil w=0.5u l=1668u                    ; 23 kOhm, +3100 ppm/K cancels the PTAT slope
xmn_trim rbottom enbuf vss vss sg13_lv_nmos w=2.25u l=1u        ; 6% of R in triode, flattens the temperature curve at typical

* The core loop rings with the min-length cascodes. This gate capacitance on the
* cascode line damps it at every corner, and it settles in 30 ns at typical.
xmn_comp vss cascode vss vss sg13_lv_nmos w=4u l=4u             ; 4x the smallest value that is stable

* follower from the cascode line to ngate
xmn_fol vdd cascode ngate vss sg13_lv_nmos w=0.6u l=0.13u       ; min length, its threshold is the level shift
xmn_fsink ngate ngate vss vss sg13_lv_nmos w=40u l=1u ng=4      ; 2.5 uA, discharges ngate within 100 ns

* start-up
xmn_start pgate start start_mid vss sg13_lv_nmos w=0.3u l=0.13u ; switch, min length for leakage
xmn_stlim start_mid vdd vss vss sg13_lv_nmos w=0.15u l=2u       ; limits the kick to a few uA

* output mirror, the top switches cut the outputs while disabled
xmp_ncb ncascode pgate vdd vdd sg13_lv_pmos w=4u l=1u           ; 2 uA for the NMOS cascode line
xmn_ncb ncascode ncascode vss vss sg13_lv_nmos w=0.6u l=4u      ; one threshold plus 0.2 V
xmp_out pdrain_out pgate vdd vdd sg13_lv_pmos w=4u l=1u         ; 0.8 x core, 2 uA into the diode
xmp_outc nmirror pcascode pdrain_out vdd sg13_lv_pmos w=16u l=0.5u  ; matches the core cascodes
xmn_outc nmirror ncascode nbottom vss sg13_lv_nmos w=2u l=1u    ; sets the same Vds as the outputs
xmn_out nbottom nmirror vss vss sg13_lv_nmos w=1u l=2u          ; 2 uA unit
xmn_cpsw ib_cp enbuf cp_top vss sg13_lv_nmos w=2u l=0.13u       ; 10 mV at 10 uA
xmn_cpc cp_top ncascode cp_drain vss sg13_lv_nmos w=10u l=1u ng=5  ; 5 units
xmn_cp cp_drain nmirror vss vss sg13_lv_nmos w=5u l=2u ng=5     ; 10 uA
xmn_bufsw ib_buf enbuf buf_top vss sg13_lv_nmos w=2u l=0.13u    ; 10 mV at 10 uA
xmn_bufc buf_top ncascode buf_drain vss sg13_lv_nmos w=10u l=1u ng=5  ; 5 units
xmn_buf buf_drain nmirror vss vss sg13_lv_nmos w=5u l=2u ng=5   ; 10 uA
xmn_vcosw ib_vco enbuf vco_top vss sg13_lv_nmos w=1u l=0.13u    ; 5 mV at 2 uA
xmn_vcoc vco_top ncascode vco_drain vss sg13_lv_nmos w=2u l=1u  ; 1 unit
xmn_vco vco_drain nmirror vss vss sg13_lv_nmos w=1u l=2u        ; 2 uA

* core current sense, the second pull-up gives the hysteresis
xmn_sensec sense ncascode sense_drain vss sg13_lv_nmos w=4u l=1u ng=2  ; 2 units
xmn_sense sense_drain nmirror vss vss sg13_lv_nmos w=2u l=2u ng=2      ; 4 uA at the nominal core current
xmp_weak sense vss vdd vdd sg13_lv_pmos w=0.15u l=10u           ; below 1 uA, fails safe with no core current
xmp_weak2 sense bias_ok vdd vdd sg13_lv_pmos w=0.15u l=10u      ; doubles the pull-up until bias_ok
xmp_ok bias_ok sense vdd vdd sg13_lv_pmos w=0.6u l=0.2u         ; minimum
xmn_ok bias_ok sense vss vss sg13_lv_nmos w=0.3u l=0.13u

* Supply lockout. A p diode, an rhigh chain and an n diode carry one current, and
* xmp_lcmp, whose gate sits 0.35 of the chain below the p diode, is held against a
* copy of that current. Its units carry 20 times the density of the p diode's at the
* trip, so there 0.35 of the chain voltage is nUT ln 20, and vdd = Vsg + Vgs + 2.9 nUT ln 20.
* The diodes fall with temperature and the chain term rises. The absolute resistance
* only sets the current, which moves the diodes by nUT ln(R). It takes nothing from
* the core, so it works before start fires.
xmp_lref lk_p1 lk_p1 vdd vdd sg13_lv_pmos w=21u l=0.35u ng=60   ; 60 units, weak inversion at the trip, short for speed
xr_la lk_p1 lk_tap vss rhigh w=0.5u l=126u                      ; 0.35 of the chain
xr_lb lk_tap lk_hys vss rhigh w=0.5u l=170u                     ; 1 MOhm in all, about 0.35 uA at the trip
xr_lh lk_hys lk_bottom vss rhigh w=0.5u l=64u                   ; shorted once ok, the tap moves to 0.43, about 30 mV of hysteresis
xmn_lhsw lk_hys supply_ok lk_bottom vss sg13_lv_nmos w=0.3u l=0.13u ; minimum switch
xmn_lsw lk_bottom enbuf lk_n1 vss sg13_lv_nmos w=0.15u l=4u     ; long L, vdd across it in sleep
xmn_lref lk_n1 lk_n1 vss vss sg13_lv_nmos w=3u l=2u ng=3        ; 3 units, stays saturated at the fast corner
xmp_lcmp supply_det lk_tap vdd vdd sg13_lv_pmos w=2.1u l=0.35u ng=6 ; 6 units against 60, at twice the current
xmn_lload supply_det lk_n1 vss vss sg13_lv_nmos w=6u l=2u ng=6  ; twice the chain current
xmn_lcap vss supply_det vss vss sg13_lv_nmos w=2u l=2u       ; 40 fF slows the snap, ngspice stalls on it without
xmp_low supply_low supply_det vdd vdd sg13_lv_pmos w=0.6u l=0.2u ; minimum
xmn_low supply_low supply_det vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_sok supply_ok supply_low vdd vdd sg13_lv_pmos w=0.6u l=0.2u
xmn_sok supply_ok supply_low vss vss sg13_lv_nmos w=0.3u l=0.13u

* The chain's nodes start from the rails when en rises, and xmp_lcmp can lead the
* load for a few tens of ns. blank holds supply_det low through that time, so an en
* that rises with vdd inside the hysteresis band cannot latch the ok state.
xmp_bl blank enbuf vdd vdd sg13_lv_pmos w=0.6u l=0.13u          ; resets at once
xmn_bl blank enbuf vss vss sg13_lv_nmos w=0.15u l=8u            ; weak, about 50 ns with the cap at slow
xmp_blcap vdd blank vdd vdd sg13_lv_pmos w=4u l=4u              ; no voltage across it in sleep
xmn_ldet supply_det blank vss vss sg13_lv_nmos w=0.3u l=0.13u   ; parks supply_det, not ok

* start = en and supply_ok and not bias_ok
xmp_st1 start_p1 bias_ok vdd vdd sg13_lv_pmos w=0.9u l=0.2u     ; three in series
xmp_st2 start_p2 supply_low start_p1 vdd sg13_lv_pmos w=0.9u l=0.2u
xmp_st3 start enb start_p2 vdd sg13_lv_pmos w=0.9u l=0.2u
xmn_st1 start enb vss vss sg13_lv_nmos w=0.3u l=0.13u           ; minimum
xmn_st2 start bias_ok vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn_st3 start supply_low vss vss sg13_lv_nmos w=0.3u l=0.13u

* release delay, hold asserts at once
xmp_dl delay bias_ok vdd vdd sg13_lv_pmos w=0.6u l=0.2u         ; fast reset
xmn_dl delay bias_ok vss vss sg13_lv_nmos w=0.15u l=4u          ; weak, about 25 ns with the cap
xmp_dcap vdd delay vdd vdd sg13_lv_pmos w=4u l=4u               ; 0.15 pF, no voltage across it while disabled
xmp_late bias_late delay vdd vdd sg13_lv_pmos w=0.6u l=0.2u     ; minimum
xmn_late bias_late delay vss vss sg13_lv_nmos w=0.3u l=0.13u

* hold = not (en and bias_late and supply_ok)
xmp_h1 hold enbuf vdd vdd sg13_lv_pmos w=1u l=0.2u              ; 40 fF in under 1 ns
xmp_h2 hold bias_late vdd vdd sg13_lv_pmos w=1u l=0.2u
xmp_h3 hold supply_ok vdd vdd sg13_lv_pmos w=1u l=0.2u
xmn_h1 hold enbuf hold_n1 vss sg13_lv_nmos w=1.5u l=0.13u       ; three in series
xmn_h2 hold_n1 bias_late hold_n2 vss sg13_lv_nmos w=1.5u l=0.13u
xmn_h3 hold_n2 supply_ok vss vss sg13_lv_nmos w=1.5u l=0.13u

* parking while disabled
xmp_pgoff pgate enbuf vdd vdd sg13_lv_pmos w=0.6u l=0.13u       ; minimum, parks the gate lines
xmp_pcoff pcascode enbuf vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn_ngoff ngate enb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmn_cascoff cascode enb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmn_nmoff nmirror enb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmn_ncoff ncascode enb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmp_lp1off lk_p1 enbuf vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn_ln1off lk_n1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends bias
