* Output clock selector and driver

.subckt output_buffer vdd vss iref sel1 sel0 in2p in2n in4 in4b in8 in8b outp outn

* decode the select lines
xmsel1n sel1b sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; static, small
xmsel1p sel1b sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; static, small
xmsel0n sel0b sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; static, small
xmsel0p sel0b sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; static, small

* mirror the reference
xmbias iref iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1       ; 50 uA at low overdrive, so the tail saturates at a low drain voltage
xmtail tail iref vss vss sg13_lv_nmos w=128u l=0.5u ng=16    ; 32 times the diode, 1.6 mA

* Steer the tail to one input pair. The /2 pair sits two switches up on a CML common mode
* near 0.9 V at the slow corner, so the switches are wide to keep the tail out of triode.
xms8 s8 sel1 tail vss sg13_lv_nmos w=40u l=0.13u ng=8        ; 25 to 32 Ohm on over corners
xms24 s24 sel1b tail vss sg13_lv_nmos w=40u l=0.13u ng=8     ; matches xms8
xms4 s4 sel0 s24 vss sg13_lv_nmos w=40u l=0.13u ng=8         ; matches xms8
xms2 s2 sel0b s24 vss sg13_lv_nmos w=40u l=0.13u ng=8        ; matches xms8

* input pairs
xm2p outn in2p s2 vss sg13_lv_nmos w=32u l=0.13u ng=8        ; low overdrive for the small CML swing
xm2n outp in2n s2 vss sg13_lv_nmos w=32u l=0.13u ng=8        ; matches xm2p
xm4p outn in4 s4 vss sg13_lv_nmos w=12u l=0.13u ng=2         ; rail-to-rail drive needs less width
xm4n outp in4b s4 vss sg13_lv_nmos w=12u l=0.13u ng=2        ; matches xm4p
xm8p outn in8 s8 vss sg13_lv_nmos w=12u l=0.13u ng=2         ; matches xm4p
xm8n outp in8b s8 vss sg13_lv_nmos w=12u l=0.13u ng=2        ; matches xm4p

* loads
xrlp vdd outp vss rppd w=4u l=4.35u b=0                      ; 300 Ohm, 0.48 V a side and about 50 ps into 170 fF
xrln vdd outn vss rppd w=4u l=4.35u b=0                      ; matches xrlp

* wiring
cwop outp vss 5f                                              ; wiring to the converter clock pins
cwon outn vss 5f                                              ; wiring to the converter clock pins

.ends output_buffer
