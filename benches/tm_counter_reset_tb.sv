`timescale 1ns / 1ps

module tm_counter_reset_tb;

    localparam real PERIOD = 195.3125;    // 5.12 MHz

    logic        clk = 0;
    logic        rst_n = 1;
    logic        start = 0;
    logic        bit_in = 1;
    logic [10:0] count;
    logic        done;
    logic        pass;

    int unknown_outputs = 0;
    int samples = 0;

    tm_counter dut (
        .CLK(clk), .RST_N(rst_n), .START(start), .BIT_IN(bit_in),
        .COUNT(count), .DONE(done), .PASS(pass)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic bit unknown(logic level);
        return level === 1'bx || level === 1'bz;
    endfunction

    // Every output bit that is X or Z counts once in each sample.
    task automatic sample(string where);
        samples++;
        for (int i = 0; i < 11; i++) begin
            if (unknown(count[i])) begin
                unknown_outputs++;
                $display("COUNT[%0d] is %b %s, at %0t", i, count[i], where, $time);
            end
        end
        if (unknown(done)) begin
            unknown_outputs++;
            $display("DONE is %b %s, at %0t", done, where, $time);
        end
        if (unknown(pass)) begin
            unknown_outputs++;
            $display("PASS is %b %s, at %0t", pass, where, $time);
        end
    endtask

    task automatic clocks(int number);
        repeat (number) @(negedge clk);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // RESET BETWEEN EDGES
        // The registers power up unknown, so the reset is asserted before the first rising edge.
        #(PERIOD / 4) rst_n = 0;
        #(PERIOD / 8) sample("while RST_N is low");
        clocks(2);
        sample("while RST_N is low");
        #(PERIOD / 4) rst_n = 1;

        // AFTER RELEASE, IDLE
        for (int clock = 1; clock <= 8; clock++) begin
            clocks(1);
            sample($sformatf("%0d clocks after release", clock));
        end
        clocks(100);
        sample("108 clocks after release");

        // THROUGH A COUNT
        start = 1;
        clocks(1);
        start = 0;
        for (int clock = 1; clock <= 1600; clock++) begin
            clocks(1);
            bit_in = clock[0];
            case (clock)
                1, 2, 511, 512, 513, 1000, 1535, 1536, 1537, 1600:
                    sample($sformatf("%0d clocks after START", clock));
                default: ;
            endcase
        end

        if (samples < 20) begin
            $display("only %0d samples taken", samples);
            unknown_outputs++;
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
