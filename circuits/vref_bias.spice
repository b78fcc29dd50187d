* Bias and voltage reference

.subckt vref_bias vdd vss en vref iref_cp iref_vco iref_cml iref_buf iref_det

* Constant-gm core
xmp1 vraw pg vdd vdd sg13_lv_pmos w=20u l=2u ng=4       ; 10 uA unit, 2 um long for supply rejection
xmp2 pg pg vdd vdd sg13_lv_pmos w=20u l=2u ng=4         ; 10 uA unit, diode of the core mirror
xmn1 ng ng vss vss sg13_lv_nmos w=14.6u l=1u ng=4        ; weak inversion at 10 uA
xmn2 pg ng ns vss sg13_lv_nmos w=58.4u l=1u ng=16        ; four times mn1, sets the PTAT drop on xrs
xrs ns vss vss rppd w=1u l=25u b=0                       ; about 6.8 kOhm, sets the core current

* Reference stack
xmt vtop vtop ng vss sg13_lv_nmos w=16u l=1u ng=4        ; second Vgs above mn1, width trims vref
xr2 vraw vtop vss rppd w=1u l=10u b=0                    ; about 2.7 kOhm of PTAT drop, balances the slow and fast corners

* Start-up and power-down
xms1 ng vss en vdd sg13_lv_pmos w=0.15u l=20u           ; bleeds 0.2-0.5 uA from en into ng, so zero current is no solution
xmsw1 pg en vdd vdd sg13_lv_pmos w=2u l=0.13u           ; holds the core mirror off while en is low
xmsw2 vrg en vdd vdd sg13_lv_pmos w=2u l=0.13u          ; holds the V/R mirror off while en is low

* Reference filter
xrf vraw vref vss rppd w=0.5u l=190u b=0                 ; about 100 kOhm
xcf vref vss cap_cmim w=82u l=82u                        ; 10 pF, 1 us with xrf

* Core outputs
xmp3 iref_cml pg vdd vdd sg13_lv_pmos w=100u l=2u ng=20 ; five units, 50 uA
xmp4 iref_buf pg vdd vdd sg13_lv_pmos w=100u l=2u ng=20 ; five units, 50 uA
xmp5 iref_det pg vdd vdd sg13_lv_pmos w=20u l=2u ng=4   ; one unit, 10 uA

* V/R amplifier
xmn7 oa vrn tail vss sg13_lv_nmos w=10u l=1u ng=2       ; weak inversion pair at 0.6 V common mode
xmn8 vrg vref tail vss sg13_lv_nmos w=10u l=1u ng=2     ; weak inversion pair at 0.6 V common mode
xmp7 oa oa vdd vdd sg13_lv_pmos w=5u l=1u               ; mirror load, 5 uA
xmp8 vrg oa vdd vdd sg13_lv_pmos w=5u l=1u              ; mirror load, 5 uA
xmn9 tail ng vss vss sg13_lv_nmos w=14.6u l=1u ng=4      ; copy of mn1, 10 uA tail
xcc vdd vrg cap_cmim w=40u l=40u                         ; 2.4 pF, dominant pole of the V/R loop

* V/R branch and outputs
xmp10 vrn vrg vdd vdd sg13_lv_pmos w=50u l=1u ng=10     ; 50 uA into xrvr
xrvr vrn vss vss rppd w=1u l=46.5u b=0                   ; 12 kOhm, same geometry as the loop filter resistor
xmp11 iref_cp vrg vdd vdd sg13_lv_pmos w=50u l=1u ng=10 ; copy of mp10, 50 uA
xmp12 iref_vco vrg vdd vdd sg13_lv_pmos w=50u l=1u ng=10 ; copy of mp10, 50 uA

.ends vref_bias
