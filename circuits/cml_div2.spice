* CML divide-by-2

.subckt cml_div2 vdd vss inp inn iref outp outn

* couple the tank into the clock gates
xcin_p inp clkp cap_cmim w=5.8u l=5.8u                   ; 50 fF, passes about 70% of the tank swing past the clock gate
xcin_n inn clkn cap_cmim w=5.8u l=5.8u                   ; matches xcin_p
xrin_p clkp iref vss rppd w=0.5u l=19u b=0               ; 10 kOhm, high-pass near 0.2 GHz
xrin_n clkn iref vss rppd w=0.5u l=19u b=0               ; matches xrin_p

* Rebias the clock gates on the diode so the clock devices are the mirrored tails.
* A separate tail device leaves too little headroom at 1.14 V.
xmbias iref iref vss vss sg13_lv_nmos w=1u l=0.13u ng=1     ; 50 uA, same length as the clock devices
xcbias iref vss cap_cmim w=8.2u l=8.2u                      ; 100 fF, keeps clock ripple off the bias line
xmclkp ckp clkp vss vss sg13_lv_nmos w=12u l=0.13u ng=2     ; 12 times the diode, 0.7 mA at rest, 0.95 mA under 0.8 V drive
xmclkn ckn clkn vss vss sg13_lv_nmos w=12u l=0.13u ng=2     ; matches xmclkp

* Share each clock leg between one latch tracking and the other holding.
* The two pairs on a leg have their gates on the same nodes, so the leg current splits evenly.
xmmtp mn outn ckp vss sg13_lv_nmos w=12u l=0.13u ng=4    ; master track, wide for low overdrive at 0.5 mA
xmmtn mp outp ckp vss sg13_lv_nmos w=12u l=0.13u ng=4    ; matches xmmtp
xmshp outn outp ckp vss sg13_lv_nmos w=12u l=0.13u ng=4  ; slave hold, as the track pair
xmshn outp outn ckp vss sg13_lv_nmos w=12u l=0.13u ng=4  ; matches xmshp
xmmhp mn mp ckn vss sg13_lv_nmos w=12u l=0.13u ng=4      ; master hold, as xmshp
xmmhn mp mn ckn vss sg13_lv_nmos w=12u l=0.13u ng=4      ; matches xmmhp
xmstp outn mp ckn vss sg13_lv_nmos w=12u l=0.13u ng=4    ; slave track, as xmmtp
xmstn outp mn ckn vss sg13_lv_nmos w=12u l=0.13u ng=4    ; matches xmstp

* loads
xrmp vdd mp vss rppd w=1u l=2.05u b=0                    ; 600 Ohm, about 0.35 V a side
xrmn vdd mn vss rppd w=1u l=2.05u b=0                    ; matches xrmp
xrop vdd outp vss rppd w=1u l=2.05u b=0                  ; matches xrmp
xron vdd outn vss rppd w=1u l=2.05u b=0                  ; matches xrmp

* wiring
cwmp mp vss 2f                                            ; wiring
cwmn mn vss 2f                                            ; wiring
cwop outp vss 4f                                          ; wiring to the converter and output buffer
cwon outn vss 4f                                          ; wiring to the converter and output buffer
cwckp clkp vss 2f                                         ; wiring
cwckn clkn vss 2f                                         ; wiring

.ends cml_div2
