`timescale 1ns/1ps

module popfe_occ_reset;

    logic        clk = 0, rst_n = 1, hit = 0, en = 1, clr = 0, pd = 0, mode = 0;
    logic [11:0] count;
    logic [11:0] unknown = '0;

    popfe_occ dut (.clk(clk), .rst_n(rst_n), .hit(hit), .en(en), .clr(clr), .pd(pd), .mode(mode),
                   .count(count));

    always #12.5 clk = ~clk;

    task automatic sample(input string when);
        for (int i = 0; i < 12; i++)
            if ($isunknown(count[i])) unknown[i] = 1'b1;
        if (!$isunknown(count) && count !== 12'd0) $fatal(1, "count is %0d %s", count, when);
    endtask

    // rst_n starts high and falls at 1 ns: a reset held low from time 0 has no falling edge, and the
    // hit toggle would stay unknown.
    initial begin
        #1 rst_n = 0;
        #2 sample("with reset asserted, before any clk edge");
        repeat (4) @(posedge clk);
        #3 sample("with reset asserted");
        #1.7 rst_n = 1;
        repeat (4) @(posedge clk);
        #3 sample("after reset");
        repeat (100) @(posedge clk);
        #3 sample("100 cycles after reset");
        $display("unknown_outputs = %0d", $countones(unknown));
        if (unknown != '0) $fatal(1, "count bits %b are unknown after reset", unknown);
        $finish;
    end

endmodule
