* refbuf: enable-gated reference clock buffer

.subckt refbuf ref_in en ref_ck vdd vss

* gate, en next to the output so the stack node stays at vss while disabled
xmp_in nin ref_in vdd vdd sg13_lv_pmos w=1u l=0.13u          ; balances the two-high NMOS stack
xmp_en nin en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_en nin en stack vss sg13_lv_nmos w=1u l=0.13u            ; equal to the input device
xmn_in stack ref_in vss vss sg13_lv_nmos w=1u l=0.13u

* buffer chain, fanout of about three
xmp_b1 n1 nin vdd vdd sg13_lv_pmos w=1.5u l=0.13u            ; twice the NMOS for equal edges
xmn_b1 n1 nin vss vss sg13_lv_nmos w=0.75u l=0.13u
xmp_b2 n2 n1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xmn_b2 n2 n1 vss vss sg13_lv_nmos w=2u l=0.13u
xmp_b3 ref_ck n2 vdd vdd sg13_lv_pmos w=8u l=0.13u           ; drives the PFD, lock detector and route
xmn_b3 ref_ck n2 vss vss sg13_lv_nmos w=4u l=0.13u
.ends refbuf
