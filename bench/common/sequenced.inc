* SEQUENCER, SYNTHESISED TO KIT CELLS
.include ../../build/sequencer/mobra_sequencer.sp
Xsequencer clk rst_n park re0_in re1_in we_in hold sleep re0 re1 we ready vdd 0 mobra_sequencer
Cwire_hold hold 0 5f
Cwire_sleep sleep 0 5f
