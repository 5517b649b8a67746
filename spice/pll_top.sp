* analog top of the pll: reference buffer, detector, reference-loss detector,
* retiming register, dco with banks and drivers, feedback divider and output path

.subckt pll_analog ref_in rst_n lb0 lb1 lc0 lc1 lc2 lc3 lc4 lc5 lc6
+ lu0 lu1 lu2 lu3 lu4 lu5 lu6 lu7 lu8 lu9 lu10 lu11 lu12 lu13 lu14 lu15
+ out_en early fb clk_mod div4 ref_b ref_stop clk_out vdd vss

* reference and detector
xref ref_in ref_b vdd vss ref_buf
xpd ref_b fb early early_b vdd vss bbpd
xloss ref_b ref_stop vdd vss ref_loss

* band and bank codes retimed on the falling clk_mod edge
xret lc0 lc1 lc2 lc3 lc4 lc5 lc6
+ lu0 lu1 lu2 lu3 lu4 lu5 lu6 lu7 lu8 lu9 lu10 lu11 lu12 lu13 lu14 lu15 lb0 lb1 clk_mod rst_n
+ rc0 rc1 rc2 rc3 rc4 rc5 rc6
+ ru0 ru1 ru2 ru3 ru4 ru5 ru6 ru7 ru8 ru9 ru10 ru11 ru12 ru13 ru14 ru15 rb0 rb1 vdd vss retime_reg

* oscillator
xdco rb0 rb1 rc0 rc1 rc2 rc3 rc4 rc5 rc6
+ ru0 ru1 ru2 ru3 ru4 ru5 ru6 ru7 ru8 ru9 ru10 ru11 ru12 ru13 ru14 ru15
+ rst_n outp outn vdd vss dco

* feedback divider
xdiv outp clk_mod fb div4 vdd vss div16

* output path, a reference-buffer pair as pre-buffer on each tap
xbp outp bp vdd vss ref_buf
xbn outn bn vdd vss ref_buf
xg bp bn out_en gp gn vdd vss clk_gate
xob gp gn clk_out vdd vss out_buf

* wire load of the local nets
cw_early_b early_b vss {cwire*cap_scale}
cw_rb0 rb0 vss {cwire*cap_scale}
cw_rb1 rb1 vss {cwire*cap_scale}
cw_rc0 rc0 vss {cwire*cap_scale}
cw_rc1 rc1 vss {cwire*cap_scale}
cw_rc2 rc2 vss {cwire*cap_scale}
cw_rc3 rc3 vss {cwire*cap_scale}
cw_rc4 rc4 vss {cwire*cap_scale}
cw_rc5 rc5 vss {cwire*cap_scale}
cw_rc6 rc6 vss {cwire*cap_scale}
cw_ru0 ru0 vss {cwire*cap_scale}
cw_ru1 ru1 vss {cwire*cap_scale}
cw_ru2 ru2 vss {cwire*cap_scale}
cw_ru3 ru3 vss {cwire*cap_scale}
cw_ru4 ru4 vss {cwire*cap_scale}
cw_ru5 ru5 vss {cwire*cap_scale}
cw_ru6 ru6 vss {cwire*cap_scale}
cw_ru7 ru7 vss {cwire*cap_scale}
cw_ru8 ru8 vss {cwire*cap_scale}
cw_ru9 ru9 vss {cwire*cap_scale}
cw_ru10 ru10 vss {cwire*cap_scale}
cw_ru11 ru11 vss {cwire*cap_scale}
cw_ru12 ru12 vss {cwire*cap_scale}
cw_ru13 ru13 vss {cwire*cap_scale}
cw_ru14 ru14 vss {cwire*cap_scale}
cw_ru15 ru15 vss {cwire*cap_scale}
cw_outp outp vss {cwire*cap_scale}
cw_outn outn vss {cwire*cap_scale}
cw_bp bp vss {cwire*cap_scale}
cw_bn bn vss {cwire*cap_scale}
cw_gp gp vss {cwire*cap_scale}
cw_gn gn vss {cwire*cap_scale}
.ends pll_analog
