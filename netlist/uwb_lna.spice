* dantest-uwb-lna top level

* The two feedback loops come out as ports (FB1O to FB1I, FB2O to FB2I) so that the
* stability bench can open them; uwb_lna joins each pair with a plain wire.
.subckt uwb_lna_probe RFIN RFOUT VCC VDD VSS IREF TEST CLK RST_N MODE0 MODE1 FB1O FB1I FB2O FB2I

* bias, core supply header, cascode bases
xbias IREF VCC IDET VSS VCCA VB1 VCAS1 VB2 VCAS2 lna_bias

* amplifier core
xin RFIN FB1I FB1O VB1 VCAS1 MID ISENSE VCCA VSS lna_input_stage
xout MID FB2I FB2O VB2 VCAS2 RFOUT VCCA VSS lna_output_stage

* test path
xdet RFOUT DET IDET EN_DET_N VCCA VSS lna_detector
xmux DET ISENSE TEST SEL_DET SEL_DET_N SEL_ISENSE SEL_ISENSE_N VCC VSS lna_test_mux
xshift_en EN_DET_L EN_DET EN_DET_N VDD VCC VSS lna_level_shifter
xshift_det SEL_DET_L SEL_DET SEL_DET_N VDD VCC VSS lna_level_shifter
xshift_isense SEL_ISENSE_L SEL_ISENSE SEL_ISENSE_N VDD VCC VSS lna_level_shifter
xctrl CLK RST_N MODE0 MODE1 EN_DET_L SEL_DET_L SEL_ISENSE_L VDD VSS lna_test_ctrl
.ends

.subckt uwb_lna RFIN RFOUT VCC VDD VSS IREF TEST CLK RST_N MODE0 MODE1
xip RFIN RFOUT VCC VDD VSS IREF TEST CLK RST_N MODE0 MODE1 FB1 FB1 FB2 FB2 uwb_lna_probe
.ends
