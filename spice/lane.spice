.subckt rx_afe pd iref idac0 idac1 idac2 idac3 idac4 idac5 idac6 bw0 bw1 bw2 vga0 vga1 mute
+ thh0 thh1 thh2 thh3 thh4 thh5 thh6 thl0 thl1 thl2 thl3 thl4 thl5 thl6
+ thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 ck100
+ afe_p afe_n th_hp th_hn th_lp th_ln th_mp th_mn vdd vss

* input node and bias
xpad pd vdd vss pad
xbias iref vbp_vga vbp_idac vbp_tdac vdd vss bias
xidac pd idac0 idac1 idac2 idac3 idac4 idac5 idac6 vbp_idac vdd vss idac

* front end
xtia pd tia_out bw0 bw1 bw2 vdd vss tia
xs2d tia_out s2d_n vdd vss s2d
xvga tia_out s2d_n afe_p afe_n vga0 vga1 mute vbp_vga vdd vss vga
cw_tia tia_out vss 4f          ; wire estimate
cw_s2dn s2d_n vss 4f           ; wire estimate
cw_afep afe_p vss 20f          ; wire estimate, runs past nine samplers
cw_afen afe_n vss 20f          ; wire estimate, runs past nine samplers

* thresholds
* the low DAC runs with its sign set, so the low samplers slice at minus thl
xth th_hp th_hn thh0 thh1 thh2 thh3 thh4 thh5 thh6 vss ck100 vbp_tdac vdd vss tdac
xtl th_lp th_ln thl0 thl1 thl2 thl3 thl4 thl5 thl6 vdd ck100 vbp_tdac vdd vss tdac
xtm th_mp th_mn thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 ck100 vbp_tdac vdd vss tdac
cw_thhp th_hp vss 10f          ; wire estimate, four samplers
cw_thhn th_hn vss 10f          ; wire estimate, four samplers
cw_thlp th_lp vss 10f          ; wire estimate, four samplers
cw_thln th_ln vss 10f          ; wire estimate, four samplers
.ends rx_afe

.subckt rx_lane pd iref ck0 ck90 ck180 ck270
+ idac0 idac1 idac2 idac3 idac4 idac5 idac6 bw0 bw1 bw2 vga0 vga1 mute
+ thh0 thh1 thh2 thh3 thh4 thh5 thh6 thl0 thl1 thl2 thl3 thl4 thl5 thl6
+ thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7
+ trim_h0_0 trim_h0_1 trim_h0_2 trim_h0_3 trim_h0_4 trim_h1_0 trim_h1_1 trim_h1_2 trim_h1_3 trim_h1_4
+ trim_h2_0 trim_h2_1 trim_h2_2 trim_h2_3 trim_h2_4 trim_h3_0 trim_h3_1 trim_h3_2 trim_h3_3 trim_h3_4
+ trim_l0_0 trim_l0_1 trim_l0_2 trim_l0_3 trim_l0_4 trim_l1_0 trim_l1_1 trim_l1_2 trim_l1_3 trim_l1_4
+ trim_l2_0 trim_l2_1 trim_l2_2 trim_l2_3 trim_l2_4 trim_l3_0 trim_l3_1 trim_l3_2 trim_l3_3 trim_l3_4
+ trim_m_0 trim_m_1 trim_m_2 trim_m_3 trim_m_4
+ rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 mon0 mon1 mon2 mon3
+ ck200 ck100 vdd vss

* front end and thresholds
xafe pd iref idac0 idac1 idac2 idac3 idac4 idac5 idac6 bw0 bw1 bw2 vga0 vga1 mute
+ thh0 thh1 thh2 thh3 thh4 thh5 thh6 thl0 thl1 thl2 thl3 thl4 thl5 thl6
+ thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 ck100
+ afe_p afe_n th_hp th_hn th_lp th_ln th_mp th_mn vdd vss rx_afe

* clock buffers
xcb0 ck0 clk0 vdd vss clkbuf
xcb1 ck90 clk1 vdd vss clkbuf
xcb2 ck180 clk2 vdd vss clkbuf
xcb3 ck270 clk3 vdd vss clkbuf
cw_clk0 clk0 vss 15f           ; wire estimate
cw_clk1 clk1 vss 15f           ; wire estimate
cw_clk2 clk2 vss 15f           ; wire estimate
cw_clk3 clk3 vss 15f           ; wire estimate

* divider
xdiv clk0 rst ck200 ck100 load vdd vss div
cw_ck200 ck200 vss 20f         ; wire estimate, five slices
cw_ck100 ck100 vss 5f          ; wire estimate

* channel 0
xsh0 afe_p afe_n th_hp th_hn clk0 hi0 hib0 trim_h0_0 trim_h0_1 trim_h0_2 trim_h0_3 trim_h0_4 vdd vss sampler
xsl0 afe_p afe_n th_lp th_ln clk0 lo0 lob0 trim_l0_0 trim_l0_1 trim_l0_2 trim_l0_3 trim_l0_4 vdd vss sampler
xx0 hi0 hib0 lo0 lob0 bit0 bitb0 vdd vss xor
xdm0 bit0 clk0 load load1 ck200 d0 d4 d8 d12 vdd vss demux

* channel 1
xsh1 afe_p afe_n th_hp th_hn clk1 hi1 hib1 trim_h1_0 trim_h1_1 trim_h1_2 trim_h1_3 trim_h1_4 vdd vss sampler
xsl1 afe_p afe_n th_lp th_ln clk1 lo1 lob1 trim_l1_0 trim_l1_1 trim_l1_2 trim_l1_3 trim_l1_4 vdd vss sampler
xx1 hi1 hib1 lo1 lob1 bit1 bitb1 vdd vss xor
xdm1 bit1 clk1 load1 load2 ck200 d1 d5 d9 d13 vdd vss demux

* channel 2
xsh2 afe_p afe_n th_hp th_hn clk2 hi2 hib2 trim_h2_0 trim_h2_1 trim_h2_2 trim_h2_3 trim_h2_4 vdd vss sampler
xsl2 afe_p afe_n th_lp th_ln clk2 lo2 lob2 trim_l2_0 trim_l2_1 trim_l2_2 trim_l2_3 trim_l2_4 vdd vss sampler
xx2 hi2 hib2 lo2 lob2 bit2 bitb2 vdd vss xor
xdm2 bit2 clk2 load2 load3 ck200 d2 d6 d10 d14 vdd vss demux

* channel 3
xsh3 afe_p afe_n th_hp th_hn clk3 hi3 hib3 trim_h3_0 trim_h3_1 trim_h3_2 trim_h3_3 trim_h3_4 vdd vss sampler
xsl3 afe_p afe_n th_lp th_ln clk3 lo3 lob3 trim_l3_0 trim_l3_1 trim_l3_2 trim_l3_3 trim_l3_4 vdd vss sampler
xx3 hi3 hib3 lo3 lob3 bit3 bitb3 vdd vss xor
xdm3 bit3 clk3 load3 load4 ck200 d3 d7 d11 d15 vdd vss demux

* monitor on phase 0
xsm afe_p afe_n th_mp th_mn clk0 mon monb trim_m_0 trim_m_1 trim_m_2 trim_m_3 trim_m_4 vdd vss sampler
xdmm mon clk0 load loadm ck200 mon0 mon1 mon2 mon3 vdd vss demux

* dummy loads on phases 1 to 3
* each copies what phase 0 carries beyond its own channel: the monitor sampler,
* its demux slice and the divider. Dummy sampler inputs sit at vdd, which keeps
* their kickback off the threshold nets.
xdsm1 vdd vdd vdd vdd clk1 dsq1 dsqb1 vss vss vss vss vss vdd vss sampler
xdsm2 vdd vdd vdd vdd clk2 dsq2 dsqb2 vss vss vss vss vss vdd vss sampler
xdsm3 vdd vdd vdd vdd clk3 dsq3 dsqb3 vss vss vss vss vss vdd vss sampler
xdl1 clk1 vdd vss clkload
xdl2 clk2 vdd vss clkload
xdl3 clk3 vdd vss clkload
.ends rx_lane
