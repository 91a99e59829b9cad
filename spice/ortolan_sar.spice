* ==============================================================================
* ortolan_sar.spice - top level of the ortolan SAR ADC macro
* ==============================================================================

.subckt ortolan_sar VINP VINN VREFP VREFN VCM VDD VSS CLK RST_N TEST_EN TEST_CAP3 TEST_CAP2 TEST_CAP1 TEST_CAP0 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE TEST_SIGN

* sampling switches
xbootp VINP TOPP CLK VCM VDD VSS sar_bootstrap
xbootn VINN TOPN CLK VCM VDD VSS sar_bootstrap

* capacitor array and LSB-node reset
xarray TOPP TOPN LSBP LSBN BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 VCM VSS cdac_array
xreset RSTL LSBP LSBN VCM VDD VSS cdac_reset

* bottom-plate drivers, N side with UP and DN swapped
xswp1  UP1  DN1  BP1  VREFP VCM VREFN VDD VSS cdac_switch
xswp2  UP2  DN2  BP2  VREFP VCM VREFN VDD VSS cdac_switch
xswp3  UP3  DN3  BP3  VREFP VCM VREFN VDD VSS cdac_switch
xswp5  UP5  DN5  BP5  VREFP VCM VREFN VDD VSS cdac_switch
xswp6  UP6  DN6  BP6  VREFP VCM VREFN VDD VSS cdac_switch
xswp7  UP7  DN7  BP7  VREFP VCM VREFN VDD VSS cdac_switch
xswp8  UP8  DN8  BP8  VREFP VCM VREFN VDD VSS cdac_switch
xswp9  UP9  DN9  BP9  VREFP VCM VREFN VDD VSS cdac_switch
xswp10 UP10 DN10 BP10 VREFP VCM VREFN VDD VSS cdac_switch
xswp11 UP11 DN11 BP11 VREFP VCM VREFN VDD VSS cdac_switch
xswn1  DN1  UP1  BN1  VREFP VCM VREFN VDD VSS cdac_switch
xswn2  DN2  UP2  BN2  VREFP VCM VREFN VDD VSS cdac_switch
xswn3  DN3  UP3  BN3  VREFP VCM VREFN VDD VSS cdac_switch
xswn5  DN5  UP5  BN5  VREFP VCM VREFN VDD VSS cdac_switch
xswn6  DN6  UP6  BN6  VREFP VCM VREFN VDD VSS cdac_switch
xswn7  DN7  UP7  BN7  VREFP VCM VREFN VDD VSS cdac_switch
xswn8  DN8  UP8  BN8  VREFP VCM VREFN VDD VSS cdac_switch
xswn9  DN9  UP9  BN9  VREFP VCM VREFN VDD VSS cdac_switch
xswn10 DN10 UP10 BN10 VREFP VCM VREFN VDD VSS cdac_switch
xswn11 DN11 UP11 BN11 VREFP VCM VREFN VDD VSS cdac_switch

* C4 plates follow the inputs while tracking, which scales the input by
* (C_T - C4) / C_T and leaves the array's reach beyond full scale
xswp4  UP4  DN4  BP4  VREFP VCM VREFN VDD VSS RSTL VINP cdac_input_switch
xswn4  DN4  UP4  BN4  VREFP VCM VREFN VDD VSS RSTL VINN cdac_input_switch

* comparator and asynchronous loop
xcomp TOPP TOPN CLKC XP XN DECP DECN VDD VSS comparator
xloop DECP DECN CONV_EN CLKC BITCLK VDD VSS ready_loop

* reference decoupling, 1 pF each: the drivers' charge comes from here, not through the pins
xcdecp VREFP VSS cap_cmim w=25.8u l=25.8u
xcdecn VREFN VSS cap_cmim w=25.8u l=25.8u
xcdecm VCM   VSS cap_cmim w=25.8u l=25.8u

* estimated wire loads of the rails and long nets between blocks
xwvrefp VREFP VSS cparasitic C=100f
xwvrefn VREFN VSS cparasitic C=100f
xwvcm   VCM   VSS cparasitic C=100f
xwtopp  TOPP  VSS cparasitic C=3f
xwtopn  TOPN  VSS cparasitic C=3f
xwdecp  DECP  VSS cparasitic C=5f
xwbit   BITCLK VSS cparasitic C=5f
xwconv  CONV_EN VSS cparasitic C=5f
xwrstl  RSTL  VSS cparasitic C=5f

* conversion control
xlogic CLK RST_N TEST_EN TEST_CAP3 TEST_CAP2 TEST_CAP1 TEST_CAP0 DECP BITCLK CONV_EN RSTL
+ UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11
+ DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11
+ DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE TEST_SIGN VDD VSS sar_logic

.ends ortolan_sar
