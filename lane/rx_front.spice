* rx_front: pad, TIA, DC-restore DAC and the three limiter stages up to the latch inputs
.subckt rx_front PAD D8 D7 D6 D5 D4 D3 D2 D1 D0 LP LN IBT IBD IBL0 IBL VCC VDD VSS

* supply splits, so that the lane reads each group's current
vtia VCC VCC_TIA 0
vdac VDD VDD_DAC 0
vlim VCC VCC_LIM 0

xpad PAD IN VCC_TIA VSS pad_esd
xtia IN INN TOP TON IBT VCC_TIA VSS tia
xdac IN INN D8 D7 D6 D5 D4 D3 D2 D1 D0 IBD VDD_DAC VSS dcr_dac

* The TIA inverts, so its signal output feeds the limiter's negative input and
* light gives LP above LN.
xlim0 TON TOP L0P L0N IBL0 VCC_LIM VSS lim_input
xlim1 L0P L0N L1P L1N IBL VCC_LIM VSS lim_stage
xlim2 L1P L1N LP LN IBL VCC_LIM VSS lim_stage

* wire loads
cw0p L0P VSS 4f
cw0n L0N VSS 4f
cw1p L1P VSS 4f
cw1n L1N VSS 4f
* the latch input bus runs past all eight latches, about 150 um
cwlp LP VSS 20f
cwln LN VSS 20f
.ends rx_front
