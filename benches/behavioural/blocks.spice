* ---------------------------------------------------------------------------
* blocks.spice    behavioural leaf blocks for lane bring-up
* ---------------------------------------------------------------------------
* XSPICE gates and ideal elements with the transistor blocks' ports. Used
* only by lane.py --behavioural while a transistor block is being swapped in;
* no sign-off figure comes from them.

.model adc_b adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dac_b dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.model buf_b d_buffer(rise_delay=20p fall_delay=20p)
.model inv_b d_inverter(rise_delay=20p fall_delay=20p)
.model lat_b d_dlatch(data_delay=20p enable_delay=20p set_delay=1p reset_delay=1p rise_delay=10p fall_delay=10p)
.model ff_b d_dff(clk_delay=30p set_delay=1p reset_delay=1p rise_delay=10p fall_delay=10p)
.model and_b d_and(rise_delay=10p fall_delay=10p)
.model or_b d_or(rise_delay=10p fall_delay=10p)

.subckt tx_latch_mux d0 d1 clk clkb q vdd vss
a1 [d0 d1 clk] [a b c] adc_b
a2 c cn inv_b
a3 a cn null null la lan lat_b
a4 b c null null lb lbn lat_b
a5 [la c] sa and_b
a6 [lb cn] sb and_b
a7 [sa sb] y or_b
a8 [y] [q] dac_b
.ends tx_latch_mux

.subckt tx_clock_buffer c1 c2 c4 c1t c1c c2t c2c c4t c4c vdd vss
a1 [c1 c2 c4] [a b c] adc_b
a2 a at buf_b
a3 a ac inv_b
a4 b bt buf_b
a5 b bc inv_b
a6 c ct buf_b
a7 c cc inv_b
a8 [at ac bt bc ct cc] [c1t c1c c2t c2c c4t c4c] dac_b
.ends tx_clock_buffer

.subckt tx_predriver in outp outn vdd vss
a1 [in] [a] adc_b
a2 a b inv_b
a3 [b b] [outp outn] dac_b
.ends tx_predriver

.subckt tx_driver inp inn pad vdd vss
a1 [inp] [a] adc_b
a2 a b inv_b
a3 [b] [drv] dac_b
rout drv pad 30
.ends tx_driver

.subckt pad_esd pad vdd vss
cpad pad vss 150f
.ends pad_esd

.subckt rx_strobe inp inn park code0 code1 code2 code3 code4 code5 iref out vdd vss
riref iref vss 10k
bdiff d 0 v = v(inp) > v(inn) ? 2.4 : 0
rsrc d dl 50
tdel dl 0 out 0 z0=50 td=600p
rterm out 0 50
.ends rx_strobe

.subckt rx_clock_buffer in gate reset clk clkb clk4 vdd vss
a1 [in gate reset] [a g r] adc_b
a2 [a g] ag and_b
a3 ag agn inv_b
a4 q1n ag null r q1 q1n ff_b
a6 q2n q1 null r q2 q2n ff_b
a8 [ag agn q2] [clk clkb clk4] dac_b
.ends rx_clock_buffer

.subckt rx_slicer in ref clk cal trim0 trim1 trim2 trim3 trim4 trim5 out vdd vss
bcmp c 0 v = v(in) > v(ref) ? 1.2 : 0
a1 [c clk] [cd ck] adc_b
a2 cd ck null null q qn ff_b
a3 [q] [out] dac_b
.ends rx_slicer

.subckt rx_vref code0 code1 code2 code3 code4 code5 vref vdd vss
bref vref 0 v = v(vdd) * (0.22 + 0.56 / 63 * (v(code0)/1.2 + 2*v(code1)/1.2 + 4*v(code2)/1.2 + 8*v(code3)/1.2 + 16*v(code4)/1.2 + 32*v(code5)/1.2))
.ends rx_vref

.subckt rx_deserializer d clk clkb clk4 q0 q1 q2 q3 vdd vss
a1 [d clkb clk4] [dd cb c4] adc_b
a2 dd cb null null s0 s0n ff_b
a3 s0 cb null null s1 s1n ff_b
a4 s1 cb null null s2 s2n ff_b
a5 s2 cb null null s3 s3n ff_b
a6 s3 c4 null null o0 o0n ff_b
a7 s2 c4 null null o1 o1n ff_b
a8 s1 c4 null null o2 o2n ff_b
a9 s0 c4 null null o3 o3n ff_b
a10 [o0 o1 o2 o3] [q0 q1 q2 q3] dac_b
.ends rx_deserializer
