* ============================================================================
* cosim.inc : calsar co-simulated in Icarus, with cell drivers
* ============================================================================
* build/calsar.vvp must be built first (rtl/calsar.mk). A deck places one
* instance, for example
*   xcalsar clk rstn cmp trim0 trim1 trim2 trim3 trim4 trim5 cal strobe done
*   + vdd 0 calsar_cosim

.subckt calsar_cosim CLK RSTN CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ CAL STROBE DONE VDD VSS

* ---- analog to digital
* One threshold at half the supply. A band of unknown levels between two
* thresholds must not be used, since each pass through it reads as two
* clock edges. Every bridge delay is set, as XSPICE would otherwise add
* 1 ns.
ain [CLK RSTN CMP] [dclk drstn dcmp] calsar_in
.model calsar_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* ---- the logic
* d_cosim takes the module's input ports in declaration order as d_in and
* its output ports in declaration order as d_out, each vector most
* significant bit first. calsar(clk, rst_n, cmp, trim[5:0], cal, strobe,
* done) therefore maps to [clk rst_n cmp] and [trim5 .. trim0 cal strobe
* done]. Inputs start at 0, so calsar sits in reset until RSTN rises.
acalsar [dclk drstn dcmp]
+ [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcal dstrobe ddone] calsar_vvp
.model calsar_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/calsar.vvp"] delay=10p

* ---- digital to analog
* The bridge only drives the inputs of kit buffers, which drive the blocks.
* Unknown outputs before the first reset edge sit at half the supply.
aout [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcal dstrobe ddone]
+ [btrim5 btrim4 btrim3 btrim2 btrim1 btrim0 bcal bstrobe bdone] calsar_out
.model calsar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=1n t_fall=1n

* ---- kit buffers on the analog nets
xtrim5  TRIM5  btrim5  VDD VSS sg13g2_buf_2
xtrim4  TRIM4  btrim4  VDD VSS sg13g2_buf_2
xtrim3  TRIM3  btrim3  VDD VSS sg13g2_buf_2
xtrim2  TRIM2  btrim2  VDD VSS sg13g2_buf_2
xtrim1  TRIM1  btrim1  VDD VSS sg13g2_buf_2
xtrim0  TRIM0  btrim0  VDD VSS sg13g2_buf_2
xcal    CAL    bcal    VDD VSS sg13g2_buf_2
xstrobe STROBE bstrobe VDD VSS sg13g2_buf_2
xdone   DONE   bdone   VDD VSS sg13g2_buf_2
.ends calsar_cosim
