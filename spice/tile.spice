* =============================================================================
* tile.spice: sixteen pixels over sixteen S/H cells
* =============================================================================
.include ../build/xschem/pixel.spice
.include ../build/xschem/sh.spice

.subckt tile S1 S2 VBP PD TX RST_B SEL VDD VSS
+ COL_0 COL_1 COL_2 COL_3 COL_4 COL_5 COL_6 COL_7 COL_8 COL_9 COL_10 COL_11 COL_12 COL_13 COL_14 COL_15
+ PDN_0 PDN_1 PDN_2 PDN_3 PDN_4 PDN_5 PDN_6 PDN_7 PDN_8 PDN_9 PDN_10 PDN_11 PDN_12 PDN_13 PDN_14 PDN_15
+ OUT1_0 OUT1_1 OUT1_2 OUT1_3 OUT1_4 OUT1_5 OUT1_6 OUT1_7 OUT1_8 OUT1_9 OUT1_10 OUT1_11 OUT1_12 OUT1_13 OUT1_14 OUT1_15
+ OUT2_0 OUT2_1 OUT2_2 OUT2_3 OUT2_4 OUT2_5 OUT2_6 OUT2_7 OUT2_8 OUT2_9 OUT2_10 OUT2_11 OUT2_12 OUT2_13 OUT2_14 OUT2_15

* pixels
xpixel0  VDD VSS PDN_0  TX RST_B SEL COL_0  pixel
xpixel1  VDD VSS PDN_1  TX RST_B SEL COL_1  pixel
xpixel2  VDD VSS PDN_2  TX RST_B SEL COL_2  pixel
xpixel3  VDD VSS PDN_3  TX RST_B SEL COL_3  pixel
xpixel4  VDD VSS PDN_4  TX RST_B SEL COL_4  pixel
xpixel5  VDD VSS PDN_5  TX RST_B SEL COL_5  pixel
xpixel6  VDD VSS PDN_6  TX RST_B SEL COL_6  pixel
xpixel7  VDD VSS PDN_7  TX RST_B SEL COL_7  pixel
xpixel8  VDD VSS PDN_8  TX RST_B SEL COL_8  pixel
xpixel9  VDD VSS PDN_9  TX RST_B SEL COL_9  pixel
xpixel10 VDD VSS PDN_10 TX RST_B SEL COL_10 pixel
xpixel11 VDD VSS PDN_11 TX RST_B SEL COL_11 pixel
xpixel12 VDD VSS PDN_12 TX RST_B SEL COL_12 pixel
xpixel13 VDD VSS PDN_13 TX RST_B SEL COL_13 pixel
xpixel14 VDD VSS PDN_14 TX RST_B SEL COL_14 pixel
xpixel15 VDD VSS PDN_15 TX RST_B SEL COL_15 pixel

* S/H cells
xsh0     COL_0  S1 S2 OUT1_0  OUT2_0  VBP PD VDD VSS sh
xsh1     COL_1  S1 S2 OUT1_1  OUT2_1  VBP PD VDD VSS sh
xsh2     COL_2  S1 S2 OUT1_2  OUT2_2  VBP PD VDD VSS sh
xsh3     COL_3  S1 S2 OUT1_3  OUT2_3  VBP PD VDD VSS sh
xsh4     COL_4  S1 S2 OUT1_4  OUT2_4  VBP PD VDD VSS sh
xsh5     COL_5  S1 S2 OUT1_5  OUT2_5  VBP PD VDD VSS sh
xsh6     COL_6  S1 S2 OUT1_6  OUT2_6  VBP PD VDD VSS sh
xsh7     COL_7  S1 S2 OUT1_7  OUT2_7  VBP PD VDD VSS sh
xsh8     COL_8  S1 S2 OUT1_8  OUT2_8  VBP PD VDD VSS sh
xsh9     COL_9  S1 S2 OUT1_9  OUT2_9  VBP PD VDD VSS sh
xsh10    COL_10 S1 S2 OUT1_10 OUT2_10 VBP PD VDD VSS sh
xsh11    COL_11 S1 S2 OUT1_11 OUT2_11 VBP PD VDD VSS sh
xsh12    COL_12 S1 S2 OUT1_12 OUT2_12 VBP PD VDD VSS sh
xsh13    COL_13 S1 S2 OUT1_13 OUT2_13 VBP PD VDD VSS sh
xsh14    COL_14 S1 S2 OUT1_14 OUT2_14 VBP PD VDD VSS sh
xsh15    COL_15 S1 S2 OUT1_15 OUT2_15 VBP PD VDD VSS sh

.ends tile
