* Sequencer RTL in d_cosim, with kit cells at its outputs
* Needs nodes clk, rst_n, read_req (bench, 1.2 V) and trig (channel); gives trk_n wr_n rd valid trig_out pileup.

.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/sequencer.vvp"]
* The input bridge has one threshold. With a band between in_low and in_high it passes an
* unknown state on slow edges, and Icarus then sees two rising edges (0 to x, x to 1) per clock.
.model logic_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd})
* Output edges are 1 ns, because 100 ps edges stalled the time step where two outputs fell together.
.model logic_out dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)

* Inputs reach the logic through the bridge alone, because the kit cells that would sit there drive no
* analog block and a clock cell there forced small time steps at every edge.
ASEQ_IN [clk rst_n trig read_req] [d_clk d_rst_n d_trig d_read_req] logic_in

ASEQ [d_clk d_rst_n d_trig d_read_req] [d_trk_n d_wr_n d_rd d_valid d_trig_out d_pileup] sequencer_rtl

* Output cells
ASEQ_OUT [d_trk_n d_wr_n d_rd d_valid d_trig_out d_pileup] [seq_trk_n seq_wr_n seq_rd seq_valid seq_trig_out seq_pileup] logic_out
XSEQ_TRK trk_n seq_trk_n vddd 0 sg13g2_buf_1
XSEQ_WR wr_n seq_wr_n vddd 0 sg13g2_buf_1
XSEQ_RD rd seq_rd vddd 0 sg13g2_buf_1
XSEQ_VALID valid seq_valid vddd 0 sg13g2_buf_1
XSEQ_TRIG_OUT trig_out seq_trig_out vddd 0 sg13g2_buf_1
XSEQ_PILEUP pileup seq_pileup vddd 0 sg13g2_buf_1
CSEQ_VALID valid 0 5f
CSEQ_TRIG_OUT trig_out 0 5f
CSEQ_PILEUP pileup 0 5f

* Clock and reset
* The reset makes one real falling edge, because the trigger counter is clocked by the trigger and
* sees its reset only on an edge in RTL simulation.
VCLK clk_source 0 pulse(0 {vddd} 10n 1n 1n 24n 50n)
RCLK clk_source clk 200 noisy=0
VRST rst_source 0 pwl(0 {vddd} 5n {vddd} 6n 0 100n 0 101n {vddd})
RRST rst_source rst_n 200 noisy=0
