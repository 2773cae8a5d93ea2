`timescale 1ns / 1ps

module tm_counter_stream_tb;

    localparam real PERIOD = 195.3125;    // 5.12 MHz
    localparam int MAX_CLOCKS = 8192;

    logic        clk = 0;
    logic        rst_n = 0;
    logic        start = 0;
    logic        bit_in = 0;
    logic [10:0] count;
    logic        done;
    logic        pass;

    logic        stream [0:MAX_CLOCKS-1];
    string       path;
    int          clocks;

    tm_counter dut (
        .CLK(clk), .RST_N(rst_n), .START(start), .BIT_IN(bit_in),
        .COUNT(count), .DONE(done), .PASS(pass)
    );

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        // STREAM FILE
        if (!$value$plusargs("bits=%s", path) || !$value$plusargs("clocks=%d", clocks)) begin
            $display("Error: +bits=FILE and +clocks=N are both needed");
            $fatal(1);
        end
        if (clocks < 1 || clocks > MAX_CLOCKS) begin
            $display("Error: +clocks=%0d is outside 1 to %0d", clocks, MAX_CLOCKS);
            $fatal(1);
        end
        for (int i = 0; i < MAX_CLOCKS; i++) stream[i] = 1'bx;
        $readmemb(path, stream, 0, clocks - 1);
        for (int i = 0; i < clocks; i++) begin
            if (stream[i] !== 1'b0 && stream[i] !== 1'b1) begin
                $display("Error: bit %0d of %s is missing or not a bit", i, path);
                $fatal(1);
            end
        end

        // RESET
        repeat (2) @(negedge clk);
        rst_n = 1;

        // BITS
        // Each bit is applied after the falling edge, as DOUT changes a few ns after CLK falls, and
        // START is high with the first bit only, as a tester raises it on the clock that TM rises.
        for (int i = 0; i < clocks; i++) begin
            @(negedge clk);
            start = (i == 0);
            bit_in = stream[i];
        end
        @(negedge clk);
        start = 0;

        $display("done = %0d", done);
        $display("count = %0d", count);
        $display("pass = %0d", pass);
        $finish;
    end

endmodule
