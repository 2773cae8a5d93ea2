`timescale 1ns / 1ps

module tm_counter_tb;

    localparam real PERIOD = 195.3125;    // 5.12 MHz
    localparam int WAIT_CLOCKS = 512;
    localparam int COUNT_CLOCKS = 1024;
    localparam int REPORTED = 10;         // mismatches printed in full

    logic        clk = 0;
    logic        rst_n = 1;
    logic        start = 0;
    logic        bit_in = 0;
    logic [10:0] count;
    logic        done;
    logic        pass;

    int failures = 0;
    int clocks_checked = 0;
    int seed = 7;

    tm_counter dut (
        .CLK(clk), .RST_N(rst_n), .START(start), .BIT_IN(bit_in),
        .COUNT(count), .DONE(done), .PASS(pass)
    );

    always #(PERIOD / 2) clk = ~clk;

    // REFERENCE MODEL
    int model_edges = -1;                 // rising edges since the last START, -1 before any
    int model_ones = 0;
    bit model_done = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_edges = -1;
            model_ones = 0;
            model_done = 0;
        end else if (start) begin
            model_edges = 0;
            model_ones = 0;
            model_done = 0;
        end else if (model_edges >= 0 && !model_done) begin
            model_edges++;
            if (model_edges > WAIT_CLOCKS && bit_in) model_ones++;
            if (model_edges == WAIT_CLOCKS + COUNT_CLOCKS) model_done = 1;
        end
    end

    function automatic bit in_window(int ones);
        return ones >= 492 && ones <= 532;
    endfunction

    // CHECKS
    task automatic mismatch(string what);
        failures++;
        if (failures <= REPORTED) $display("mismatch at %0t: %s", $time, what);
    endtask

    task automatic compare_model;
        int expected_count;
        bit expected_pass;
        expected_count = model_done ? model_ones : 0;
        expected_pass = model_done && in_window(model_ones);
        clocks_checked++;
        if (done !== model_done || count !== expected_count || pass !== expected_pass)
            mismatch($sformatf("DONE %b COUNT %0d PASS %b, model %b %0d %b",
                               done, count, pass, model_done, expected_count, expected_pass));
    endtask

    task automatic expect_result(int ones, string name);
        if (done !== 1'b1 || count !== ones || pass !== in_window(ones))
            mismatch($sformatf("%s: DONE %b COUNT %0d PASS %b, expected 1 %0d %b",
                               name, done, count, pass, ones, in_window(ones)));
    endtask

    task automatic expect_idle(string name);
        if (done !== 1'b0 || count !== 0 || pass !== 1'b0)
            mismatch($sformatf("%s: DONE %b COUNT %0d PASS %b, expected 0 0 0", name, done, count, pass));
    endtask

    // STIMULUS
    // Inputs change on the falling edge, after the outputs of the last rising edge are compared.
    task automatic tick(bit start_level, bit bit_level);
        @(negedge clk);
        compare_model();
        start = start_level;
        bit_in = bit_level;
    endtask

    // Exactly ones out of 1024 bits, spread as evenly as a modulator would spread them
    function automatic bit spread(int ones, int index);
        return ((index + 1) * ones) / COUNT_CLOCKS - (index * ones) / COUNT_CLOCKS;
    endfunction

    task automatic measure(int ones, bit wait_level, string name);
        tick(1, 1);
        repeat (WAIT_CLOCKS) tick(0, wait_level);
        for (int i = 0; i < COUNT_CLOCKS; i++) tick(0, spread(ones, i));
        repeat (3) tick(0, 1);
        expect_result(ones, name);
    endtask

    task automatic reset_pulse(int clocks);
        @(negedge clk);
        compare_model();
        rst_n = 0;
        repeat (clocks) tick(0, 1);
        rst_n = 1;
    endtask

    int density;

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // RESET
        #(PERIOD / 4) rst_n = 0;
        repeat (3) tick(0, 0);
        rst_n = 1;
        repeat (5) tick(0, 1);
        expect_idle("after reset");

        // WINDOW EDGES, ONES DURING THE WAIT
        measure(491, 1, "491 ones");
        measure(492, 1, "492 ones");
        measure(532, 1, "532 ones");
        measure(533, 1, "533 ones");
        measure(512, 0, "512 ones");
        measure(0, 1, "no ones");
        measure(1024, 1, "all ones");

        // FIRST AND LAST COUNTED EDGES
        // Ones on the last waiting edge and after DONE must not count.
        tick(1, 1);
        repeat (WAIT_CLOCKS - 1) tick(0, 0);
        tick(0, 1);
        tick(0, 1);
        repeat (COUNT_CLOCKS - 2) tick(0, 0);
        tick(0, 1);
        repeat (3) tick(0, 1);
        expect_result(2, "first and last counted edges");

        // START WHILE WAITING AND WHILE COUNTING
        tick(1, 1);
        repeat (200) tick(0, 1);
        measure(510, 1, "START while waiting");
        tick(1, 1);
        repeat (WAIT_CLOCKS + 700) tick(0, 1);
        measure(520, 1, "START while counting");

        // START HELD FOR SEVERAL CLOCKS
        repeat (4) tick(1, 1);
        measure(500, 1, "START held");

        // RST_N WHILE COUNTING
        tick(1, 1);
        repeat (WAIT_CLOCKS + 600) tick(0, 1);
        reset_pulse(2);
        expect_idle("reset while counting");
        repeat (WAIT_CLOCKS + COUNT_CLOCKS + 10) tick(0, 1);
        expect_idle("no START after reset");
        measure(530, 1, "after reset while counting");

        // RANDOM STREAMS
        // Each run draws a density near one half and restarts at random one time in 3000.
        for (int run = 0; run < 40; run++) begin
            density = 440 + {$random(seed)} % 130;
            tick(1, 1);
            repeat (WAIT_CLOCKS + COUNT_CLOCKS + 40) begin
                tick({$random(seed)} % 3000 == 0, {$random(seed)} % 1000 < density);
            end
        end

        tick(0, 0);
        if (clocks_checked < 10000) mismatch($sformatf("only %0d clocks checked", clocks_checked));
        $display("clocks_checked = %0d", clocks_checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
