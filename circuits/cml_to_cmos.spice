* CML to CMOS converter

.subckt cml_to_cmos vdd vss inp inn out outb

* Convert inp alone through four inverting stages, because two stages a side stop short of
* the rails at the slow corner. inn carries a dummy matching the input of the inp chain.
xcdummy inn vss cap_cmim w=3.1u l=3.1u                   ; 15 fF, the inp input capacitance at 3.2 GHz

* first stage, self-biased at its threshold
xcin inp a1 cap_cmim w=6u l=6u                           ; 54 fF, about 2.5 times the stage input with its Miller part
xrfb1 b1 a1 vss rppd w=0.5u l=39u b=0                    ; 20 kOhm, high-pass near 0.15 GHz
xmn1 b1 a1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1        ; gain about 2.5 at 3.3 GHz
xmp1 b1 a1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2        ; twice the NMOS for a mid-rail threshold

* Couple and self-bias the second stage too, so a threshold mismatch between stages
* can't hold the chain at one rail.
xc12 b1 a2 cap_cmim w=4u l=4u                            ; 24 fF, about twice the stage input
xrfb2 b2 a2 vss rppd w=0.5u l=39u b=0                    ; 20 kOhm, as xrfb1
xmn2 b2 a2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1        ; two thirds of the first stage
xmp2 b2 a2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1        ; twice the NMOS

* Square up and drive the TSPC clock inputs, about 45 fF of gate with the retime flop and
* wiring. Stages three and four taper by about three, since a 2 um output stage sized for
* 5 fF miscounted at ss.
xmn3 outb b2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2      ; 1.5 times the second stage, same ratio for the same threshold
xmp3 outb b2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2      ; twice the NMOS
xmn4 out outb vss vss sg13_lv_nmos w=8u l=0.13u ng=4     ; about 40 ps edges into the TSPC clock inputs at ss
xmp4 out outb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8    ; twice the NMOS

* wiring
cwo out vss 5f                                            ; wiring to the TSPC clock inputs
cwob outb vss 3f                                          ; wiring

.ends cml_to_cmos
