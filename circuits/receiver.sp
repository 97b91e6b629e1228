* receiver: the Stirna slice from the pads to the CMOS trees
.subckt receiver padp padn ckp ckn
+ ctle3 ctle2 ctle1 ctle0 tap5 tap4 tap3 tap2 tap1 tap0 tap_enable
+ trime5 trime4 trime3 trime2 trime1 trime0 trimo5 trimo4 trimo3 trimo2 trimo1 trimo0 cal
+ d7 d6 d5 d4 d3 d2 d1 d0
+ f1a f1b f2a f2b f3a f3b f4a f4b f5a f5b f6a f6b f7a f7b clk250m
+ vcc vdd vdd_tree vdd_first vss

* bias and front end
Xbias vbias vcc vdd vss bias
Xterm padp padn ct vcc vss rx_term
Xshift padp padn basep basen vcc vdd vss vbias cm_shift
Xctle1 basep basen c1p c1n ctle3 ctle2 ctle1 ctle0 vcc vdd vss vbias ctle_stage rcm=96 rload=33
Xctle2 c1p c1n c2p c2n ctle3 ctle2 ctle1 ctle0 vcc vdd vss vbias ctle_stage rcm=33 rload=70

* half-rate DFE, odd half on the inverted clock
Xeven c2p c2n fbo_p fbo_n clk_e_p clk_e_n cal itap_e sum_e_p sum_e_n fbe_p fbe_n oute_p oute_n
+ vcc vdd vss vbias dfe_half
Xodd c2p c2n fbe_p fbe_n clk_e_n clk_e_p cal itap_o sum_o_p sum_o_n fbo_p fbo_n outo_p outo_n
+ vcc vdd vss vbias dfe_half
Xdummy_e fbe_p fbe_n vcc vss vbias tap_dummy
Xdummy_o fbo_p fbo_n vcc vss vbias tap_dummy
Xtap_e tap5 tap4 tap3 tap2 tap1 tap0 tap_enable itap_e vdd vss vbias tap_dac
Xtap_o tap5 tap4 tap3 tap2 tap1 tap0 tap_enable itap_o vdd vss vbias tap_dac
* The calibration logic clears a trim bit when the summer sits above zero, so a higher trim code
* must raise sum_p - sum_n. The DAC's ip leg therefore takes its current from sum_n.
Xtrim_e trime5 trime4 trime3 trime2 trime1 trime0 sum_e_n sum_e_p vdd vss vbias trim_dac
Xtrim_o trimo5 trimo4 trimo3 trimo2 trimo1 trimo0 sum_o_n sum_o_p vdd vss vbias trim_dac

* clocks
Xclock ckp ckn clk_e_p clk_e_n clk_m_p clk_m_n clk_d_p clk_d_n vcc vss vbias clock_buffer
Xdiv4 clk_d_p clk_d_n c4i_p c4i_n c4q_p c4q_n vcc vss vbias div2
Xdiv2 c4q_p c4q_n c2i_p c2i_n c2q_p c2q_n vcc vss vbias div2
* The 1 GHz divider runs on c2q inverted, so its master output c1i changes 125 ps after the lines
* do, and the CMOS delay of clk1g puts the trees' edge near the middle of their flops' window.
Xdiv1 c2q_n c2q_p c1i_p c1i_n c1q_p c1q_n vcc vss vbias div2

* CML demultiplexers, lines 0 to 3 even and 4 to 7 odd, earliest bit first
* The odd half's bits arrive one UI after the even half's, so its first stage runs on the
* inverted master output, 62.5 ps before c4q, and both second stages share c2i. The odd lines
* then carry the bit after each even line's and change on the same c2i edge. A divider of the
* odd half's own could start in either of two states against c2i.
Xdemux_e oute_p oute_n c4q_p c4q_n c2i_p c2i_n l0p l0n l1p l1n l2p l2n l3p l3n vcc vss vbias cml_demux4
Xdemux_o outo_p outo_n c4i_n c4i_p c2i_p c2i_n l4p l4n l5p l5n l6p l6n l7p l7n vcc vss vbias cml_demux4

* CMOS side
Xconv0 l0p l0n line0 vcc vdd vss vbias cml_to_cmos
Xconv1 l1p l1n line1 vcc vdd vss vbias cml_to_cmos
Xconv2 l2p l2n line2 vcc vdd vss vbias cml_to_cmos
Xconv3 l3p l3n line3 vcc vdd vss vbias cml_to_cmos
Xconv4 l4p l4n line4 vcc vdd vss vbias cml_to_cmos
Xconv5 l5p l5n line5 vcc vdd vss vbias cml_to_cmos
Xconv6 l6p l6n line6 vcc vdd vss vbias cml_to_cmos
Xconv7 l7p l7n line7 vcc vdd vss vbias cml_to_cmos
Xclock_cmos c1i_p c1i_n clk1g clk500m clk250m vcc vdd vss vbias cmos_clock
Xtree0 line0 clk1g clk500m clk250m d7 d6 d5 d4 d3 d2 d1 d0 vdd_tree vss cmos_tree
Xfirst1 line1 clk1g f1a f1b vdd_first vss cmos_tree_first
Xfirst2 line2 clk1g f2a f2b vdd_first vss cmos_tree_first
Xfirst3 line3 clk1g f3a f3b vdd_first vss cmos_tree_first
Xfirst4 line4 clk1g f4a f4b vdd_first vss cmos_tree_first
Xfirst5 line5 clk1g f5a f5b vdd_first vss cmos_tree_first
Xfirst6 line6 clk1g f6a f6b vdd_first vss cmos_tree_first
Xfirst7 line7 clk1g f7a f7b vdd_first vss cmos_tree_first

* wire between blocks, 0.2 fF/um over the floorplan distances of the design notes
Cw_basep basep vss 10f
Cw_basen basen vss 10f
Cw_c1p c1p vss 12f
Cw_c1n c1n vss 12f
Cw_c2p c2p vss 24f
Cw_c2n c2n vss 24f
Cw_fbe_p fbe_p vss 20f
Cw_fbe_n fbe_n vss 20f
Cw_fbo_p fbo_p vss 20f
Cw_fbo_n fbo_n vss 20f
Cw_oute_p oute_p vss 16f
Cw_oute_n oute_n vss 16f
Cw_outo_p outo_p vss 16f
Cw_outo_n outo_n vss 16f
Cw_itap_e itap_e vss 10f
Cw_itap_o itap_o vss 10f
Cw_sum_e_p sum_e_p vss 10f
Cw_sum_e_n sum_e_n vss 10f
Cw_sum_o_p sum_o_p vss 10f
Cw_sum_o_n sum_o_n vss 10f
Cw_clk_e_p clk_e_p vss 30f
Cw_clk_e_n clk_e_n vss 30f
Cw_clk_m_p clk_m_p vss 30f
Cw_clk_m_n clk_m_n vss 30f
Cw_clk_d_p clk_d_p vss 16f
Cw_clk_d_n clk_d_n vss 16f
Cw_c4i_p c4i_p vss 40f
Cw_c4i_n c4i_n vss 40f
Cw_c4q_p c4q_p vss 40f
Cw_c4q_n c4q_n vss 40f
Cw_c2i_p c2i_p vss 80f
Cw_c2i_n c2i_n vss 80f
Cw_c2q_p c2q_p vss 40f
Cw_c2q_n c2q_n vss 40f
Cw_c1i_p c1i_p vss 30f
Cw_c1i_n c1i_n vss 30f
Cw_l0p l0p vss 12f
Cw_l0n l0n vss 12f
Cw_l1p l1p vss 12f
Cw_l1n l1n vss 12f
Cw_l2p l2p vss 12f
Cw_l2n l2n vss 12f
Cw_l3p l3p vss 12f
Cw_l3n l3n vss 12f
Cw_l4p l4p vss 12f
Cw_l4n l4n vss 12f
Cw_l5p l5p vss 12f
Cw_l5n l5n vss 12f
Cw_l6p l6p vss 12f
Cw_l6n l6n vss 12f
Cw_l7p l7p vss 12f
Cw_l7n l7n vss 12f
Cw_line0 line0 vss 8f
Cw_line1 line1 vss 8f
Cw_line2 line2 vss 8f
Cw_line3 line3 vss 8f
Cw_line4 line4 vss 8f
Cw_line5 line5 vss 8f
Cw_line6 line6 vss 8f
Cw_line7 line7 vss 8f
Cw_clk1g clk1g vss 80f
Cw_clk500m clk500m vss 80f
Cw_clk250m clk250m vss 80f
Cw_vbias vbias vss 120f
.ends receiver
