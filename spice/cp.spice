* cp: current-switched charge pump with a unity-gain dummy-node buffer

* five-transistor OTA for the dummy node
.subckt cp_ota inp inn out ib_buf en vdd vss

* enable inverter
xmp_en enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u           ; minimum, drives small gates only
xmn_en enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* tail reference
xmp_ref ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u        ; 10 uA diode for the bias sink
xmp_refoff ib_buf en vdd vdd sg13_lv_pmos w=0.3u l=0.13u    ; minimum, parks the gate at vdd
xmp_tref nt ib_buf vdd vdd sg13_lv_pmos w=2u l=1u           ; half copy, 5 uA into the tail diode
xmn_tref nt nt vss vss sg13_lv_nmos w=2u l=1u               ; one finger of the tail
xmn_toff nt enb vss vss sg13_lv_nmos w=0.3u l=0.13u         ; minimum, parks the gate at vss

* differential pair and mirror load
xmn_tail tail nt vss vss sg13_lv_nmos w=8u l=1u ng=4        ; 20 uA, sources or sinks the whole pump current
xmn_inp mir inp tail vss sg13_lv_nmos w=16u l=1u           ; weak inversion keeps the input range low
xmn_inn out inn tail vss sg13_lv_nmos w=16u l=1u
xmp_mir mir mirg vdd vdd sg13_lv_pmos w=16u l=1u            ; wide for low Vsg, keeps the pair saturated near the top
xmp_out out mirg vdd vdd sg13_lv_pmos w=16u l=1u

* The mirror's diode connection opens while disabled, so its gate line parks at
* vdd and the pair's drain at vss. A diode parked at vdd would leave the wide
* pair with vdd across it and its other terminals near vss, and a long lv NMOS
* leaks about 15 nA a square there at fast, 85 C.
xmn_mirsw mir en mirg vss sg13_lv_nmos w=4u l=0.13u          ; gate line only, wide so its pole stays far above the UGF
xmp_mirsw mir enb mirg vdd sg13_lv_pmos w=4u l=0.13u
xmp_miroff mirg en vdd vdd sg13_lv_pmos w=0.3u l=0.13u      ; minimum, parks the gate line at vdd
xmn_mirpark mir enb vss vss sg13_lv_nmos w=0.3u l=0.13u     ; minimum, parks the pair's drain at vss

* compensation
xccomp out vss cap_cmim w=18u l=18u                         ; 0.5 pF, dominant pole at the output
.ends cp_ota

* mirrors and steering switches, dummy node on its own port
.subckt cp_pump up upb dn dnb ib_cp en vctrl dummy vdd vss

* enable inverter
xmp_en enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u           ; minimum, drives small gates only
xmn_en enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* pump reference
xmp_ref ib_cp ib_cp vdd vdd sg13_lv_pmos w=16u l=2u         ; 10 uA diode, matches the up source
xmp_refoff ib_cp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u     ; minimum, parks the gate at vdd
xmp_nref nb ib_cp vdd vdd sg13_lv_pmos w=7.4u l=2u          ; 4.6 uA, trims out the diode's lower Vds
xmn_nref nb nb vss vss sg13_lv_nmos w=8u l=8u               ; one finger of the down sink
xmn_nboff nb enb vss vss sg13_lv_nmos w=0.3u l=0.13u        ; minimum, parks the gate at vss

* output mirror
xmp_up source ib_cp vdd vdd sg13_lv_pmos w=16u l=2u         ; 10 uA, low saturation voltage for headroom
xmn_dn sink nb vss vss sg13_lv_nmos w=16u l=8u ng=2         ; 10 uA, long L against DIBL, wide for headroom

* steering switches
xmp_swup vctrl upb source vdd sg13_lv_pmos w=2u l=0.13u     ; about 20 mV drop at 10 uA
xmp_swupd dummy up source vdd sg13_lv_pmos w=2u l=0.13u
xmn_swdn vctrl dn sink vss sg13_lv_nmos w=2u l=0.13u        ; about 10 mV drop at 10 uA
xmn_swdnd dummy dnb sink vss sg13_lv_nmos w=2u l=0.13u

* The source node is parked at vss rather than vdd while disabled. With up low the
* dummy-side PMOS switch would otherwise pass vdd into the dummy pull-down.
xmn_srcoff source enb vss vss sg13_lv_nmos w=0.3u l=0.13u   ; minimum, the up source is off by then
xmn_dumoff dummy enb vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends cp_pump

.subckt cp up upb dn dnb ib_cp ib_buf en vctrl vdd vss
xpump up upb dn dnb ib_cp en vctrl dummy vdd vss cp_pump
xbuf vctrl dummy dummy ib_buf en vdd vss cp_ota
.ends cp
