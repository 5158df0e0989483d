* event readout logic in the loop with its clock inside Icarus

.subckt readout_logic_clocked req_on req_off ack rst hold_min vss

* column wire
creq_on req_on vss 50f
creq_off req_off vss 50f
cack ack vss 50f

* analog to digital
ainputs [rst req_on req_off hold_min] [rst_d req_on_d req_off_d hold_min_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic
* make logic builds the image with
* iverilog -g2012 -o build/logic/event_readout_cosim_clocked.vvp -s event_readout_cosim_clocked logic/event_readout_cosim_clocked.sv logic/event_readout_cosim.sv logic/event_readout.sv
alogic [rst_d req_on_d req_off_d hold_min_d] [~ack_d] logic_cosim
.model logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/event_readout_cosim_clocked.vvp"] delay=300p

* ack driver
* The bridge drives against ground, so vss must be the deck's ground.
aoutput [ack_d] [ack_drive] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
rack ack_drive ack 1k

.ends
