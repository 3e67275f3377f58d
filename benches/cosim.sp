* jaldo under its sequencer: a request shorter than the wake, a request, load step 0.5 to 5 ma and back, release with
* the request back within the off time, and a second wake

.include ../netlist/jaldo.spice

xdut vin vout vref en vss range trim4 trim3 trim2 trim1 trim0 jaldo

vvin vin 0 {vdd}
vvss vss 0 0
vref vref_source 0 0.5
rref vref_source vref 10k

* always-on clock, reset and request, none on a clock edge
vclk clk 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
vrst rst 0 pwl(0 0 0.61u 0 0.611u {vdd})
vreq req 0 pwl(0 0 1.03u 0 1.031u {vdd} 1.63u {vdd} 1.631u 0 3.03u 0 3.031u {vdd} 16.07u {vdd} 16.071u 0
+ 16.63u 0 16.631u {vdd})

* requested range and trim, static levels into the sequencer's registers
.param range=0 trim=0
.param code={trim < 0 ? trim + 32 : trim}
vrange_request range_request 0 {range * vdd}
vtrim_request4 trim_request4 0 {floor(code / 16) * vdd}
vtrim_request3 trim_request3 0 {(floor(code / 8) - 2 * floor(code / 16)) * vdd}
vtrim_request2 trim_request2 0 {(floor(code / 4) - 2 * floor(code / 8)) * vdd}
vtrim_request1 trim_request1 0 {(floor(code / 2) - 2 * floor(code / 4)) * vdd}
vtrim_request0 trim_request0 0 {(code - 2 * floor(code / 2)) * vdd}

* sequencer in icarus, built by make cosim
* d_cosim's delay is 100 ps because at 10 ps and below ngspice schedules the first outputs at a negative delay
aadc [trim_request4 trim_request3 trim_request2 trim_request1 trim_request0 range_request rst req clk]
+ [trim_request4_d trim_request3_d trim_request2_d trim_request1_d trim_request0_d range_request_d rst_d req_d clk_d]
+ logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
actrl [trim_request4_d trim_request3_d trim_request2_d trim_request1_d trim_request0_d range_request_d rst_d req_d
+ clk_d] [trim4_d trim3_d trim2_d trim1_d trim0_d range_d en_d ready_d island_rst_d iso_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/jaldo_ctrl_cosim.vvp"] delay=100p

* range and trim from the sequencer's registers, at vin's level through 1 kohm like en
apins [range_d trim4_d trim3_d trim2_d trim1_d trim0_d] [range_source trim4_source trim3_source trim2_source
+ trim1_source trim0_source] en_out
rrange range_source range 1k
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* en at vin's level through 1 kohm; ready only for the record
aen [en_d] [en_source] en_out
.model en_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
ren en_source en 1k
aready [ready_d] [ready] ready_out
.model ready_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* load current in ma, as a control voltage
vload load 0 pwl(0 0.5 7u 0.5 7.1u 5 12u 5 12.1u 0.5 24u 0.5)
bload vout vss i = v(load) * 1m * (1 - exp(-max(v(vout), 0) / 50m))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(ready) v(load) v(xdut.vg) v(range)
tran 2n 24u 0 2n
wrdata cosim.txt v(vout) v(en) v(ready) v(load) v(xdut.vg) v(range)
.endc
.end
