// Controller parameters for the script tests

module agc_parameters;

    localparam int WINDOW = 6;
    // localparam int WINDOW = 8;
    localparam int ATTACK_BOOSTS = 3;
    localparam int PHASE_BITS = $clog2(WINDOW);
    localparam DECAY_WINDOWS=12;

endmodule
