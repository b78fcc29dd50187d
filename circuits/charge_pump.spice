* Charge pump

.subckt charge_pump vdd vss iref up upb dn dnb en hold icp_sel1 icp_sel0 vpreset vctrl

* Current code
xmnin iref iref vss vss sg13_lv_nmos w=8u l=2u ng=4          ; 50 uA diode, four 12.5 uA fingers
xmleg0 pb iref vss vss sg13_lv_nmos w=6u l=2u ng=3           ; three fingers, 37.5 uA always on
xmleg1 leg1 iref vss vss sg13_lv_nmos w=2u l=2u              ; one finger, 12.5 uA for icp_sel0
xmsel0 pb icp_sel0 leg1 vss sg13_lv_nmos w=2u l=0.13u        ; switch, a few mV at 12.5 uA
xmleg2 leg2 iref vss vss sg13_lv_nmos w=4u l=2u ng=2         ; two fingers, 25 uA for icp_sel1
xmsel1 pb icp_sel1 leg2 vss sg13_lv_nmos w=2u l=0.13u        ; switch, a few mV at 25 uA

* Source bias
xmpb pb pb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2            ; 37.5-75 uA diode, one eighth of mpsrc

* Up switch drivers
* Both gates of a pair come from one NAND through an inverter and a transmission gate of
* equal delay, so the PFD's own up/upb skew does not reach the switches. With en low the
* idle switches carry both currents and every leg keeps its operating point, which is
* why upb and dnb are not used.
xpua nua up vdd vdd sg13_lv_pmos w=2u l=0.13u                ; NAND with en
xpub nua en vdd vdd sg13_lv_pmos w=2u l=0.13u                ; NAND with en
xnua nua up nub vss sg13_lv_nmos w=2u l=0.13u                ; series pair, twice the inverter NMOS
xnub nub en vss vss sg13_lv_nmos w=2u l=0.13u                ; series pair
xpui nui nua vdd vdd sg13_lv_pmos w=2u l=0.13u               ; true path
xnui nui nua vss vss sg13_lv_nmos w=1u l=0.13u               ; true path
xntu nut vdd nua vss sg13_lv_nmos w=1u l=0.13u               ; always-on gate, delay of the inverter
xptu nut vss nua vdd sg13_lv_pmos w=2u l=0.13u               ; always-on gate, delay of the inverter
xpku nut nui vdd vdd sg13_lv_pmos w=0.5u l=0.13u             ; weak cross-coupled pair, pulls the later side in
xnku nut nui vss vss sg13_lv_nmos w=0.3u l=0.13u             ; weak cross-coupled pair
xpkt nui nut vdd vdd sg13_lv_pmos w=0.5u l=0.13u             ; weak cross-coupled pair
xnkt nui nut vss vss sg13_lv_nmos w=0.3u l=0.13u             ; weak cross-coupled pair
xpgu gup nui vdd vdd sg13_lv_pmos w=4u l=0.13u               ; drives the 32 um mpup gate, slow rise
xngu gup nui vss vss sg13_lv_nmos w=4u l=0.13u               ; fast fall, so the pair crosses near 0.4 V
xpgui gupi nut vdd vdd sg13_lv_pmos w=4u l=0.13u             ; same as the mpup driver
xngui gupi nut vss vss sg13_lv_nmos w=4u l=0.13u             ; same as the mpup driver

* Down switch drivers
xpda nda dn vdd vdd sg13_lv_pmos w=2u l=0.13u                ; NAND with en
xpdb nda en vdd vdd sg13_lv_pmos w=2u l=0.13u                ; NAND with en
xnda nda dn ndb vss sg13_lv_nmos w=2u l=0.13u                ; series pair
xndb ndb en vss vss sg13_lv_nmos w=2u l=0.13u                ; series pair
xpdi ndi nda vdd vdd sg13_lv_pmos w=2u l=0.13u               ; complement path
xndi ndi nda vss vss sg13_lv_nmos w=1u l=0.13u               ; complement path
xntd ndt vdd nda vss sg13_lv_nmos w=1u l=0.13u               ; always-on gate, delay of the inverter
xptd ndt vss nda vdd sg13_lv_pmos w=2u l=0.13u               ; always-on gate, delay of the inverter
xpkd ndt ndi vdd vdd sg13_lv_pmos w=0.5u l=0.13u             ; weak cross-coupled pair, pulls the later side in
xnkd ndt ndi vss vss sg13_lv_nmos w=0.3u l=0.13u             ; weak cross-coupled pair
xpke ndi ndt vdd vdd sg13_lv_pmos w=0.5u l=0.13u             ; weak cross-coupled pair
xnke ndi ndt vss vss sg13_lv_nmos w=0.3u l=0.13u             ; weak cross-coupled pair
xpgd gdn ndt vdd vdd sg13_lv_pmos w=3.5u l=0.13u             ; drives the 16 um mndn gate
xngd gdn ndt vss vss sg13_lv_nmos w=2u l=0.13u               ; trims the dn on-time to the up side's at ss
xpgdi gdni ndi vdd vdd sg13_lv_pmos w=3.5u l=0.13u           ; same as the mndn driver
xngdi gdni ndi vss vss sg13_lv_nmos w=2u l=0.13u             ; same as the mndn driver

* Pump core
xmpsrc psrc pb vdd vdd sg13_lv_pmos w=160u l=0.3u ng=16      ; 300-600 uA near weak inversion, saturated with 0.25 V at 0.85 V and 1.14 V
xmnsnk nsnk ng vss vss sg13_lv_nmos w=24u l=1u ng=8          ; strong inversion, so ng stays within the amplifier output range
xmpup psrc gup vctrl vdd sg13_lv_pmos w=32u l=0.13u ng=8     ; 4 um fingers, eight times mprs
xmpupi psrc gupi idle vdd sg13_lv_pmos w=32u l=0.13u ng=8    ; same as mpup
xmndn vctrl gdn nsnk vss sg13_lv_nmos w=16u l=0.13u ng=16    ; carries 600 uA into 0.85 V at vdd 1.14 V
xmndni idle gdni nsnk vss sg13_lv_nmos w=16u l=0.13u ng=16   ; same as mndn

* Replica
xmprep prep pb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2        ; one eighth of mpsrc
xmprs prep vss rep vdd sg13_lv_pmos w=4u l=0.13u             ; one eighth of mpup, always on
xmnrs rep vdd nrep vss sg13_lv_nmos w=2u l=0.13u ng=2        ; one eighth of mndn, always on
xmnrep nrep ng vss vss sg13_lv_nmos w=3u l=1u                ; one eighth of mnsnk

* Error amplifier
xmea ea rep etail vss sg13_lv_nmos w=8u l=1u ng=2            ; weak inversion, keeps the tail alive at 0.35 V common mode
xmeb ng vslow etail vss sg13_lv_nmos w=8u l=1u ng=2          ; same as mea, on vctrl through xrslow
xmec ea ea vdd vdd sg13_lv_pmos w=16u l=1u ng=2              ; low Vsg keeps mea saturated at 0.85 V common mode
xmed ng ea vdd vdd sg13_lv_pmos w=16u l=1u ng=2              ; same as mec
xmet etail iref vss vss sg13_lv_nmos w=2u l=2u               ; one finger, 12.5 uA tail
xcc ng rep cap_cmim w=36u l=36u                              ; 2 pF Miller capacitor around the replica sink

* Replica reference
* The replica follows vctrl averaged over about 20 reference cycles. Every step of vctrl that
* it follows is paid in Miller charge from its sink, which holds ng and the main sink off for
* tens of ns and makes each cycle's charge depend on the cycles before.
xrslow vctrl vslow vss rppd w=0.5u l=196u b=0                ; 100 kOhm
xcslow vslow vss cap_cmim w=26u l=26u                        ; 1 pF, 100 ns

* Idle buffer
xmba ba vctrl btail vss sg13_lv_nmos w=8u l=1u ng=2          ; weak inversion, keeps the tail alive at 0.35 V common mode
xmbb idle idle btail vss sg13_lv_nmos w=8u l=1u ng=2         ; same as mba, unity-gain feedback
xmbc ba ba vdd vdd sg13_lv_pmos w=16u l=1u ng=2              ; low Vsg keeps mba saturated at 0.85 V common mode
xmbd idle ba vdd vdd sg13_lv_pmos w=16u l=1u ng=2            ; same as mbc
xmbt btail iref vss vss sg13_lv_nmos w=8u l=2u ng=4          ; four fingers, 50 uA tail holds idle within a few mV of the switch kicks
xcidle idle vss cap_cmim w=18u l=18u                         ; 0.5 pF, holds idle while both switches are on

* Preset
xmhold vctrl hold vpreset vss sg13_lv_nmos w=4u l=0.13u      ; passes 0.6 V with about 0.5 V of gate drive

* Wiring
cwvctrl vctrl vss 10f                                        ; wiring
cwidle idle vss 5f                                           ; wiring
cwgup gup vss 3f                                             ; wiring
cwgupi gupi vss 3f                                           ; wiring
cwgdn gdn vss 3f                                             ; wiring
cwgdni gdni vss 3f                                           ; wiring

.ends charge_pump
