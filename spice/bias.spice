* bias: weak-inversion beta-multiplier reference with start-up, bias_ok and supply lockout
.subckt bias en ib_cp ib_vco ib_buf hold vdd vss

* enable buffer
xmp_enb enb en vdd vdd sg13_lv_pmos w=0.6u l=0.2u               ; 0.2u halves PMOS leakage at 85 C
xmn_enb enb en vss vss sg13_lv_nmos w=0.3u l=0.13u              ; minimum
xmp_enbuf enbuf enb vdd vdd sg13_lv_pmos w=1u l=0.2u            ; drives eleven gates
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

* Supply lockout. It takes no current from the core, so a core that runs short of
* headroom on a slow ramp cannot release hold early.
xmp_lsw stack_top enb vdd vdd sg13_lv_pmos w=0.3u l=0.2u        ; minimum switch
xr_stack stack_top stack vss rhigh w=0.5u l=180u                ; 0.5 MOhm
xmn_stack stack stack vss vss sg13_lv_nmos w=1u l=2u            ; first threshold of the trip point
xmp_det supply_ok stack vdd vdd sg13_lv_pmos w=0.6u l=2u        ; second threshold, trips near 0.92 V at typical
xr_load supply_ok load_mid vss rhigh w=0.5u l=150u              ; 0.4 MOhm
xr_hys load_mid load_bottom vss rhigh w=0.5u l=75u              ; shorted until supply_ok, about 50 mV of hysteresis
xmn_hys load_mid supply_low load_bottom vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum switch
xmn_lsw load_bottom enbuf vss vss sg13_lv_nmos w=0.3u l=0.13u   ; minimum switch
xmp_lcap vdd supply_ok vdd vdd sg13_lv_pmos w=3u l=3u           ; slows the snap, the rhigh model stalls ngspice without it
xmp_low supply_low supply_ok vdd vdd sg13_lv_pmos w=0.6u l=0.2u ; minimum
xmn_low supply_low supply_ok vss vss sg13_lv_nmos w=0.3u l=0.13u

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
xmn_stackoff stack enb vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends bias
