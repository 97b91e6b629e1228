* cmos_clock: 1 GHz CML clock to the trees' CMOS clocks
.subckt cmos_clock ckp ckn clk1g clk500m clk250m vcc vdd vss vbias

* conversion
XCONV ckp ckn ck vcc vdd vss vbias cml_to_cmos ratio=0.57
Cck ck vss 2f

* sampling delay
* Straight into the buf_8, the trees' setup slack was about 90 ps at every corner against 200 to
* 330 ps of hold slack, so a buf_2 moves the edge 40 to 70 ps toward the middle of the window.
XD1 ck1 ck vdd vss sg13g2_buf_2
Cck1 ck1 vss 2f

* 1 GHz driver
XB1G clk1g ck1 vdd vss sg13g2_buf_8

* 500 MHz, toggling on the falling edge of clk1g
XI1G clk1g_n clk1g vdd vss sg13g2_inv_1
XT500 half half_n clk1g_n half_n vdd vdd vss sg13g2_dfrbp_1
XB500 clk500m half vdd vss sg13g2_buf_8
Cclk1g_n clk1g_n vss 2f
Chalf half vss 2f
Chalf_n half_n vss 2f

* 250 MHz, toggling on the falling edge of clk500m
XI500 clk500m_n clk500m vdd vss sg13g2_inv_1
XT250 quarter quarter_n clk500m_n quarter_n vdd vdd vss sg13g2_dfrbp_1
XB250 clk250m quarter vdd vss sg13g2_buf_16
Cclk500m_n clk500m_n vss 2f
Cquarter quarter vss 2f
Cquarter_n quarter_n vss 2f
.ends
