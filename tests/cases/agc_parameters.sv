// Controller parameters for the script tests

module agc_parameters;

    localparam int WINDOW = 6;
    // localparam int WINDOW = 8;
    localparam int  CLEAR_CYCLES = 2;
    localparam int MAX_SHIFT = 3;
    localparam int PHASE_BITS = $clog2(WINDOW);
    localparam DECAY_WINDOWS=12;
    localparam int IDLE_WINDOWS  = 5;
    localparam int SETTLE_CYCLES   =   3 ;
    localparam int SETTLE_MIN_STEP = 4;

endmodule
