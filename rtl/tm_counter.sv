// Test-mode counter that counts ones of the modulator's bitstream over 1024 clocks.

module tm_counter (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        BIT_IN,
    output logic [10:0] COUNT,
    output logic        DONE,
    output logic        PASS
);

    localparam int WAIT_CLOCKS = 512;
    localparam int COUNT_CLOCKS = 1024;
    localparam int WINDOW_LOW = 492;
    localparam int WINDOW_HIGH = 532;

    typedef enum logic [1:0] {IDLE, WAITING, COUNTING, FINISHED} phase_t;

    phase_t      phase;
    logic [9:0]  clocks;                  // edges into the current phase
    logic [10:0] ones;

    // SEQUENCE
    // START is a level sampled on every rising edge, like BIT_IN, and both must be synchronous to
    // CLK. Every edge that sees START high restarts the wait and clears the count, also while
    // counting or after DONE, so the 512 waiting edges run from the last edge with START high.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            phase <= IDLE;
            clocks <= '0;
            ones <= '0;
        end else if (START) begin
            phase <= WAITING;
            clocks <= '0;
            ones <= '0;
        end else begin
            case (phase)
                WAITING: begin
                    clocks <= clocks + 1'b1;
                    if (clocks == WAIT_CLOCKS - 1) begin
                        phase <= COUNTING;
                        clocks <= '0;
                    end
                end
                COUNTING: begin
                    clocks <= clocks + 1'b1;
                    ones <= ones + BIT_IN;
                    if (clocks == COUNT_CLOCKS - 1) begin
                        phase <= FINISHED;
                        clocks <= '0;
                    end
                end
                default: ;
            endcase
        end
    end

    // OUTPUTS
    // COUNT and PASS read zero until DONE, so a tester never latches a partial count. All three
    // hold after DONE until the next START or reset.
    assign DONE = (phase == FINISHED);
    assign COUNT = DONE ? ones : '0;
    assign PASS = DONE && (ones >= WINDOW_LOW) && (ones <= WINDOW_HIGH);

endmodule
