* Phase-frequency detector

.subckt pfd vdd vss ref fb rst up upb dn dnb win_bad

* arm up side while ref is low
xp_armu_ref  up_n1 ref   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; has the whole ref low phase to recharge a few fF
xp_armu_hold up_n0 rst   up_n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; blocks the recharge while the chain is held
xp_armu_clr  armu  clr   up_n0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; only blocks the recharge during the reset pulse
xn_armu_clr  armu  clr   vss   vss sg13_lv_nmos w=2u l=0.13u ng=1    ; clears the 8 fF of latch gates in about 40 ps
xn_armu_hold armu  rst   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; keeps up cleared while the chain is held

* latch up on the ref edge
xp_upb       upb   armu  vdd   vdd sg13_lv_pmos w=5u l=0.13u ng=1    ; raises 25 fF on upb in about 45 ps, ends the reset pulse
xn_upb_ref   upb   ref   up_n2 vss sg13_lv_nmos w=3u l=0.13u ng=1    ; ref device on top, so the stack below is already discharged
xn_upb_arm   up_n2 armu  vss   vss sg13_lv_nmos w=3u l=0.13u ng=1    ; same width as the ref device
xp_up        up    upb   vdd   vdd sg13_lv_pmos w=3u l=0.13u ng=1    ; drives 12 fF of pump gate and wiring
xn_up        up    upb   vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; half the PMOS width for equal edges

* arm down side while fb is low
xp_armd_fb   dn_n1 fb    vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; mirror of the up side
xp_armd_hold dn_n0 rst   dn_n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; mirror of the up side
xp_armd_clr  armd  clr   dn_n0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; mirror of the up side
xn_armd_clr  armd  clr   vss   vss sg13_lv_nmos w=2u l=0.13u ng=1    ; mirror of the up side
xn_armd_hold armd  rst   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; mirror of the up side

* latch dn on the fb edge
xp_dnb       dnb   armd  vdd   vdd sg13_lv_pmos w=5u l=0.13u ng=1    ; mirror of the up side
xn_dnb_fb    dnb   fb    dn_n2 vss sg13_lv_nmos w=3u l=0.13u ng=1    ; mirror of the up side
xn_dnb_arm   dn_n2 armd  vss   vss sg13_lv_nmos w=3u l=0.13u ng=1    ; mirror of the up side
xp_dn        dn    dnb   vdd   vdd sg13_lv_pmos w=3u l=0.13u ng=1    ; mirror of the up side
xn_dn        dn    dnb   vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; mirror of the up side

* reset when up and dn are both high
xp_clr_up    clr_n1 upb  vdd    vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; series pair sized for a 40 ps rise, a quarter of the 160 ps reset pulse
xp_clr_dn    clr    dnb  clr_n1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; series pair sized for a 40 ps rise
xn_clr_up    clr    upb  vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; releases the reset as soon as one side has cleared
xn_clr_dn    clr    dnb  vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; releases the reset as soon as one side has cleared

* delay ref for the late-fb sampler
xr_late      ref       late_rc vss rppd w=0.5u l=36u b=0              ; 18.4 kOhm at tt
xc_late      late_rc   vss cap_cmim w=4.75u l=4.75u                    ; 34 fF, puts the window edge at 500 ps at tt
xp_late_clk  late_clkb late_rc vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ; threshold a little below vdd/2, which trims the slow-corner delay
xn_late_clk  late_clkb late_rc vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; drives four small gates with a sharp edge

* Keep the *_pre devices long and narrow. When a window closes, *_seen must not fall before
* the clock has turned *_pass off, or a held fault would read as in the window.

* sample up in the late window
xn_late_pre  late_seen late_clkb vss     vss sg13_lv_nmos w=0.15u l=2u ng=1   ; clears late_seen over the 2 ns the window is shut
xp_late_data late_n1   upb       vdd     vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; sets late_seen when up is high in the window
xp_late_eval late_seen late_clkb late_n1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; clock device next to the output
xp_late_hold late_n2   late_seen vdd     vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; one NAND input to drive
xp_late_pass late_ok   late_clkb late_n2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; clock device next to the output
xn_late_ok   late_ok   late_seen vss     vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; one NAND input to drive

* delay fb for the early-fb sampler
xr_early     fb         early_rc vss rppd w=0.5u l=36u b=0              ; matches the late-fb line
xc_early     early_rc   vss cap_cmim w=4.75u l=4.75u                     ; matches the late-fb line
xp_early_clk early_clkb early_rc vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ; matches the late-fb line
xn_early_clk early_clkb early_rc vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; matches the late-fb line

* sample dn in the early window
xn_early_pre  early_seen early_clkb vss      vss sg13_lv_nmos w=0.15u l=2u ng=1   ; matches the late-fb sampler
xp_early_data early_n1   dnb        vdd      vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; sets early_seen when dn is high in the window
xp_early_eval early_seen early_clkb early_n1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; matches the late-fb sampler
xp_early_hold early_n2   early_seen vdd      vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; matches the late-fb sampler
xp_early_pass early_ok   early_clkb early_n2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; matches the late-fb sampler
xn_early_ok   early_ok   early_seen vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; matches the late-fb sampler

* flag either sampler
xp_bad_late  win_bad late_ok  vdd    vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; one logic input and its wiring
xp_bad_early win_bad early_ok vdd    vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; one logic input and its wiring
xn_bad_late  win_bad late_ok  bad_n1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; slow edges are fine, the logic synchronises win_bad
xn_bad_early bad_n1  early_ok vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; slow edges are fine, the logic synchronises win_bad

* clear both samplers while the chain is held
xn_late_clear  late_seen  rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; nothing drives late_seen high while up is cleared
xn_early_clear early_seen rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; matches xn_late_clear

* wiring
c_wire_up  up  vss 2f  ; wiring estimate
c_wire_upb upb vss 2f  ; wiring estimate
c_wire_dn  dn  vss 2f  ; wiring estimate
c_wire_dnb dnb vss 2f  ; wiring estimate

.ends pfd
