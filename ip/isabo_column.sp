.subckt isabo_column VDD VDDD VSS VIN OUT PH1 PH2 IBIAS RST_N CAL_EN DONE HOLD STBY

* analog blocks
xcore VDD VSS VIN OUT PH1 PH2 IBIAS TRIMA TRIMB VBN STBYH isabo_core
xdac VDD VSS VBN PH2 TRIM_ON H B0 B1 B2 B3 B4 TRIMA TRIMB isabo_trim_dac
* a higher trim code raises the output, so COMP is high while OUT is below VIN
xcomp VDD VSS VIN OUT SWAP COMP_EN PH2 VBN COMPOUT isabo_comparator

* down to the logic supply
xclkdown VDDD VSS PH1 CLK isabo_level_down
xcompdown VDDD VSS COMPOUT COMP isabo_level_down

* logic inputs, each a standard-cell input and its wire
xloadcomp COMP VSS cparasitic c=3f
xloadcal CAL_EN VSS cparasitic c=3f
xloadreset RST_N VSS cparasitic c=3f
xloadstby STBY VSS cparasitic c=3f
xloadclk CLK VSS cparasitic c=3f

* calibration logic
* din = {STBY, COMP, CAL_EN, RST_N, CLK}
* dout = {DONE, COMP_EN, SWAP, TRIM_ON, H, TRIM[4:0]}
* d_cosim takes each vector most significant bit first
aread [STBY COMP CAL_EN RST_N CLK] [stby_d comp_d cal_en_d rst_n_d clk_d] logic_in
alogic [stby_d comp_d cal_en_d rst_n_d clk_d]
+ [done_d comp_en_d swap_d trim_on_d h_d b4_d b3_d b2_d b1_d b0_d] isabo_cal
adrive [done_d comp_en_d swap_d trim_on_d h_d b4_d b3_d b2_d b1_d b0_d]
+ [done_q comp_en_q swap_q trim_on_q h_q b4_q b3_q b2_q b1_q b0_q] logic_out

.model logic_in adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}
.model isabo_cal d_cosim simulation="$ROOT/build/isabo_cal.so"
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=2f

* output buffers on the logic supply
xbufdone DONE done_q VDDD VSS sg13g2_buf_1
xbufcompen comp_en_l comp_en_q VDDD VSS sg13g2_buf_1
xbufswap swap_l swap_q VDDD VSS sg13g2_buf_1
xbuftrimon trim_on_l trim_on_q VDDD VSS sg13g2_buf_1
xbufh h_l h_q VDDD VSS sg13g2_buf_1
xbufb4 b4_l b4_q VDDD VSS sg13g2_buf_1
xbufb3 b3_l b3_q VDDD VSS sg13g2_buf_1
xbufb2 b2_l b2_q VDDD VSS sg13g2_buf_1
xbufb1 b1_l b1_q VDDD VSS sg13g2_buf_1
xbufb0 b0_l b0_q VDDD VSS sg13g2_buf_1
xbufstby stby_l STBY VDDD VSS sg13g2_buf_1

* up to the analog supply, held low by the driver's supply monitor while the
* logic supply is absent
xupcompen VDDD VDD VSS comp_en_l COMP_EN HOLD isabo_level_up
xupswap VDDD VDD VSS swap_l SWAP HOLD isabo_level_up
xuptrimon VDDD VDD VSS trim_on_l TRIM_ON HOLD isabo_level_up
xuph VDDD VDD VSS h_l H HOLD isabo_level_up
xupb4 VDDD VDD VSS b4_l B4 HOLD isabo_level_up
xupb3 VDDD VDD VSS b3_l B3 HOLD isabo_level_up
xupb2 VDDD VDD VSS b2_l B2 HOLD isabo_level_up
xupb1 VDDD VDD VSS b1_l B1 HOLD isabo_level_up
xupb0 VDDD VDD VSS b0_l B0 HOLD isabo_level_up
xupstby VDDD VDD VSS stby_l STBYH HOLD isabo_level_up

* wiring to the analog blocks
xwirecompen COMP_EN VSS cparasitic c=5f
xwireswap SWAP VSS cparasitic c=5f
xwiretrimon TRIM_ON VSS cparasitic c=5f
xwireh H VSS cparasitic c=5f
xwireb4 B4 VSS cparasitic c=5f
xwireb3 B3 VSS cparasitic c=5f
xwireb2 B2 VSS cparasitic c=5f
xwireb1 B1 VSS cparasitic c=5f
xwireb0 B0 VSS cparasitic c=5f
xwirecompout COMPOUT VSS cparasitic c=3f
xwirehold HOLD VSS cparasitic c=10f
xwirestbyh STBYH VSS cparasitic c=5f
.ends isabo_column
