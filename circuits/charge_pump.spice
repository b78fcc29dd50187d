* Charge pump

.subckt charge_pump vdd vss iref up upb dn dnb en hold icp_sel1 icp_sel0 vpreset vctrl

* Current code
xmnin iref iref vss vss sg13_lv_nmos w=8u l=2u ng=4          ; 50 uA diode, four 12.5 uA fingers
xmleg0 lsum iref vss vss sg13_lv_nmos w=6u l=2u ng=3         ; three fingers, 37.5 uA always on
xmleg1 leg1 iref vss vss sg13_lv_nmos w=2u l=2u              ; one finger, 12.5 uA for icp_sel0
xmsel0 lsum icp_sel0 leg1 vss sg13_lv_nmos w=2u l=0.13u      ; switch, a few mV at 12.5 uA
xmleg2 leg2 iref vss vss sg13_lv_nmos w=4u l=2u ng=2         ; two fingers, 25 uA for icp_sel1
xmsel1 lsum icp_sel1 leg2 vss sg13_lv_nmos w=2u l=0.13u      ; switch, a few mV at 25 uA
xmen pb en lsum vss sg13_lv_nmos w=4u l=0.13u                ; cuts every leg while en is low

* Source bias
xmpb pb pb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2            ; 37.5-75 uA diode, one eighth of mpsrc

* Pump core
xmpsrc psrc pb vdd vdd sg13_lv_pmos w=160u l=0.3u ng=16      ; 300-600 uA near weak inversion, saturated with 0.25 V at 0.85 V and 1.14 V
xmnsnk nsnk ng vss vss sg13_lv_nmos w=24u l=1u ng=8          ; strong inversion, so ng stays within the amplifier output range
xmpup psrc upb vctrl vdd sg13_lv_pmos w=32u l=0.13u ng=8     ; 4 um fingers, eight times mprs
xmpupi psrc up idle vdd sg13_lv_pmos w=32u l=0.13u ng=8      ; same as mpup
xmndn vctrl dn nsnk vss sg13_lv_nmos w=16u l=0.13u ng=16     ; carries 600 uA into 0.85 V at vdd 1.14 V
xmndni idle dnb nsnk vss sg13_lv_nmos w=16u l=0.13u ng=16    ; same as mndn

* Replica
xmprep prep pb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2        ; one eighth of mpsrc
xmprs prep vss rep vdd sg13_lv_pmos w=4u l=0.13u             ; one eighth of mpup, always on
xmnrs rep vdd nrep vss sg13_lv_nmos w=2u l=0.13u ng=2        ; one eighth of mndn, always on
xmnrep nrep ng vss vss sg13_lv_nmos w=3u l=1u                ; one eighth of mnsnk

* Error amplifier
xmea ea rep etail vss sg13_lv_nmos w=8u l=1u ng=2            ; weak inversion, keeps the tail alive at 0.35 V common mode
xmeb ng vctrl etail vss sg13_lv_nmos w=8u l=1u ng=2          ; same as mea
xmec ea ea vdd vdd sg13_lv_pmos w=16u l=1u ng=2              ; low Vsg keeps mea saturated at 0.85 V common mode
xmed ng ea vdd vdd sg13_lv_pmos w=16u l=1u ng=2              ; same as mec
xmet etail iref vss vss sg13_lv_nmos w=2u l=2u               ; one finger, 12.5 uA tail
xcc ng rep cap_cmim w=36u l=36u                              ; 2 pF Miller capacitor around the replica sink

* Idle buffer
xmba ba vctrl btail vss sg13_lv_nmos w=8u l=1u ng=2          ; weak inversion, keeps the tail alive at 0.35 V common mode
xmbb idle idle btail vss sg13_lv_nmos w=8u l=1u ng=2         ; same as mba, unity-gain feedback
xmbc ba ba vdd vdd sg13_lv_pmos w=16u l=1u ng=2              ; low Vsg keeps mba saturated at 0.85 V common mode
xmbd idle ba vdd vdd sg13_lv_pmos w=16u l=1u ng=2            ; same as mbc
xmbt btail iref vss vss sg13_lv_nmos w=4u l=2u ng=2          ; two fingers, 25 uA tail
xcidle idle vss cap_cmim w=18u l=18u                         ; 0.5 pF, holds idle while both switches are on

* Preset
xmhold vctrl hold vpreset vss sg13_lv_nmos w=4u l=0.13u      ; passes 0.6 V with about 0.5 V of gate drive

* Wiring
cwvctrl vctrl vss 10f                                        ; wiring
cwidle idle vss 5f                                           ; wiring

.ends charge_pump
