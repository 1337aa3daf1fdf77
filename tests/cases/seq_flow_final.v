module signalgain_logic (CLK, EN, AGC, LOOP, READY);
 input CLK;
 input EN;
 input AGC;
 output LOOP;
 output READY;

 sky130_fd_sc_hd__dlclkp_1 \sequencer.clock_gate  (.CLK(clknet_0_CLK),
    .GATE(_01_),
    .GCLK(\sequencer.gated_clock ));
 sky130_fd_sc_hd__dlclkp_1 \controller.clock_gate  (.CLK(clknet_1_CLK),
    .GATE(LOOP),
    .GCLK(\controller.gated_clock ));
 sky130_fd_sc_hd__dlxtn_2 \controller.mode_latch  (.D(AGC),
    .GATE_N(EN),
    .Q(\controller.mode ));
 sky130_fd_sc_hd__and2_1 _02_ (.A(EN),
    .B(\controller.mode ),
    .X(LOOP));
endmodule
