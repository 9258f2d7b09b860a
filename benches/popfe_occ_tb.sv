`timescale 1ns/1fs

// Expected count of popfe_occ, from the hit edges that reach its pin. A change of an asynchronous
// input is first sampled at the next clk edge and acts two edges later; the hold-offs are the
// stretches of edges at which no count is taken.
module occ_expect #(
    parameter int HOLD_RESET  = 800_000,
    parameter int HOLD_WAKE   = 16_000,
    parameter int HOLD_TOGGLE = 400
) (
    input  logic clk,
    input  logic rst_n,
    input  logic hit,
    input  logic en,
    input  logic clr,
    input  logic pd,
    input  logic mode,
    output int   expected
);

    localparam longint NEVER = 64'sd1 << 60;
    localparam int TOGGLES = 8;

    longint edges = 0;              // clk rising edges so far
    longint active_from = NEVER;    // first edge at which the synchronisers sample
    longint reset_end = NEVER;
    longint pd_start = NEVER, pd_end = -1;
    longint toggle_start [TOGGLES];
    longint toggle_end [TOGGLES];
    int     toggle_next = 0;
    bit     sampled [4];            // parity of hit edges, by the clk edge that samples them

    initial begin
        expected = 0;
        clear_events();
    end

    task automatic clear_events();
        for (int i = 0; i < TOGGLES; i++) begin
            toggle_start[i] = NEVER;
            toggle_end[i] = -1;
        end
        for (int i = 0; i < 4; i++) sampled[i] = 0;
        pd_start = NEVER;
        pd_end = -1;
    endtask

    function automatic longint sample_edge();
        return edges + 1 > active_from ? edges + 1 : active_from;
    endfunction

    function automatic bit blocked(input longint n);
        if (n <= reset_end) return 1;
        if (n >= pd_start && n <= pd_end) return 1;
        for (int i = 0; i < TOGGLES; i++)
            if (n >= toggle_start[i] && n <= toggle_end[i]) return 1;
        return 0;
    endfunction

    task automatic add_toggle(input longint sample);
        if (toggle_end[toggle_next] >= edges)
            $fatal(1, "occ_expect: more than %0d mode toggles within one hold-off", TOGGLES);
        toggle_start[toggle_next] = sample + 3;
        toggle_end[toggle_next] = sample + 2 + HOLD_TOGGLE;
        toggle_next = (toggle_next + 1) % TOGGLES;
    endtask

    // The bench never moves pd or mode in the two edges between reset's release and the first sample.
    task automatic check_settled(input string name);
        if (edges + 1 < active_from && active_from != NEVER)
            $fatal(1, "occ_expect: %s moved while the reset synchroniser released", name);
    endtask

    // RESET
    always @(negedge rst_n) begin
        expected = 0;
        active_from = NEVER;
        reset_end = NEVER;
        clear_events();
    end

    always @(posedge rst_n) begin
        active_from = edges + 3;
        reset_end = edges + 2 + HOLD_RESET;
        if (pd) begin
            pd_start = active_from + 2;
            pd_end = NEVER;
        end
        if (mode) add_toggle(active_from);
    end

    // ASYNCHRONOUS INPUTS
    always @(posedge pd)
        if (rst_n) begin
            check_settled("pd");
            if (pd_end < edges + 1) pd_start = sample_edge() + 2;
            pd_end = NEVER;
        end

    always @(negedge pd)
        if (rst_n) begin
            check_settled("pd");
            pd_end = sample_edge() + 1 + HOLD_WAKE;
        end

    always @(mode)
        if (rst_n) begin
            check_settled("mode");
            add_toggle(sample_edge());
        end

    // Hits in the release of reset are taken by the reset hold-off whatever their parity.
    always @(posedge hit)
        if (rst_n && edges + 1 >= active_from)
            sampled[(edges + 1) % 4] ^= 1'b1;

    // COUNT
    always @(posedge clk) begin
        bit counted;
        edges++;
        counted = sampled[(edges + 2) % 4];
        sampled[(edges + 2) % 4] = 0;
        if (rst_n && edges >= active_from) begin
            if (clr) expected = 0;
            else if (counted && en && !blocked(edges) && expected < 4095) expected++;
        end
    end

endmodule

module popfe_occ_tb;
    import popfe_model_pkg::threshold_v;

    // The model lane shortens the reset hold-off to 50 us, so that its sequences start early; the
    // product lane keeps the product's hold-offs and drives hit directly.
    localparam int MODEL_HOLD_RESET = 2_000;
    localparam int HOLD_RESET  = 800_000;
    localparam int HOLD_WAKE   = 16_000;
    localparam int HOLD_TOGGLE = 400;
    localparam real THRESHOLD_E = 1000.0;

    logic clk = 0;
    int   failures = 0;
    int   checks = 0;
    integer seed = 1;

    // Every clk edge lies 0.3 ps off the picosecond grid, so no hit edge from the model or from the
    // directed pulses lands on one.
    initial begin
        #0.0003;
        forever #12.5 clk = ~clk;
    end

    // MODEL LANE
    logic       m_rst_n = 1, m_en = 1, m_clr = 0, m_pd = 0, m_mode = 1, m_fill = 0;
    logic       model_hit, m_hit;
    logic [11:0] m_count;
    int         m_expected;
    real        i_pad, vout, vth_fast, vth_slow;
    real        vth = 1.8;      // no hit before the threshold is known
    int         model_pulses = 0, model_hits = 0;

    popfe_pad pad (.i_pad(i_pad));
    popfe_model model (.i_pad(i_pad), .fast(m_mode), .pd(m_pd), .vth(vth), .hit(model_hit),
                       .vout(vout));
    assign m_hit = model_hit | m_fill;
    popfe_occ #(.HOLD_RESET(MODEL_HOLD_RESET), .HOLD_WAKE(HOLD_WAKE), .HOLD_TOGGLE(HOLD_TOGGLE)) m_dut (
        .clk(clk), .rst_n(m_rst_n), .hit(m_hit), .en(m_en), .clr(m_clr), .pd(m_pd), .mode(m_mode),
        .count(m_count));
    occ_expect #(.HOLD_RESET(MODEL_HOLD_RESET), .HOLD_WAKE(HOLD_WAKE), .HOLD_TOGGLE(HOLD_TOGGLE)) m_ref (
        .clk(clk), .rst_n(m_rst_n), .hit(m_hit), .en(m_en), .clr(m_clr), .pd(m_pd), .mode(m_mode),
        .expected(m_expected));

    always @(posedge model_hit) model_hits++;

    // PRODUCT LANE
    logic       p_rst_n = 1, p_en = 1, p_clr = 0, p_pd = 0, p_mode = 0, p_hit = 0;
    logic [11:0] p_count;
    int         p_expected;

    popfe_occ p_dut (
        .clk(clk), .rst_n(p_rst_n), .hit(p_hit), .en(p_en), .clr(p_clr), .pd(p_pd), .mode(p_mode),
        .count(p_count));
    occ_expect #(.HOLD_RESET(HOLD_RESET), .HOLD_WAKE(HOLD_WAKE), .HOLD_TOGGLE(HOLD_TOGGLE)) p_ref (
        .clk(clk), .rst_n(p_rst_n), .hit(p_hit), .en(p_en), .clr(p_clr), .pd(p_pd), .mode(p_mode),
        .expected(p_expected));

    // CHECKPOINTS
    task automatic check(input string lane, input string label);
        @(negedge clk);
        checks++;
        if (lane == "model" ? m_count !== 12'(m_expected) : p_count !== 12'(p_expected)) begin
            failures++;
            $display("mismatch %s lane, %s at %0.3f us: count %0d, expected %0d", lane, label,
                     $realtime / 1000.0, lane == "model" ? m_count : p_count,
                     lane == "model" ? m_expected : p_expected);
        end
    endtask

    // A check of the bench's own sequence, which must reach what it was written to reach.
    task automatic require(input bit condition, input string what);
        if (!condition) $fatal(1, "bench sequence: %s", what);
    endtask

    // PAD SEQUENCES
    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($dist_uniform(seed, 0, 1_000_000) / 1.0e6);
    endfunction

    // Below, near and above the 1000 e threshold.
    function automatic real mixed_charge();
        int kind = $dist_uniform(seed, 0, 9);
        if (kind < 3) return uniform(200.0, 800.0);
        if (kind < 5) return uniform(850.0, 1150.0);
        return uniform(1200.0, 12000.0);
    endfunction

    task automatic pad_pulse(input real charge, input real gap_ns);
        realtime next;
        next = $realtime + gap_ns;
        model_pulses++;
        pad.pulse(charge);
        if ($realtime < next) #(next - $realtime);
    endtask

    task automatic set_mode(input logic fast);
        m_mode = fast;
        vth = fast ? vth_fast : vth_slow;
    endtask

    // Short pulses on the model lane's hit line, one in every third clk cycle.
    task automatic fill(input int pulses);
        repeat (pulses) begin
            @(posedge clk);
            #(uniform(2.0, 20.0));
            m_fill = 1;
            #(uniform(0.2, 2.0)) m_fill = 0;
            repeat (2) @(posedge clk);
        end
        repeat (4) @(posedge clk);
    endtask

    task automatic model_lane();
        int start_count;

        // Reset, with pulses through the hold-off and across its end.
        #1 m_rst_n = 0;
        #2000.0123 m_rst_n = 1;
        #10;
        threshold_v(THRESHOLD_E, 1'b1, vth_fast);
        threshold_v(THRESHOLD_E, 1'b0, vth_slow);
        require(vth_fast == vth_fast && vth_slow == vth_slow, "the model gives a threshold");
        set_mode(1'b1);
        #10000;
        repeat (20) pad_pulse(uniform(2000.0, 6000.0), uniform(2500.0, 3500.0));
        check("model", "reset hold-off");
        require(m_expected > 0 && m_expected < 20, "pulses straddle the end of the reset hold-off");

        // Charges below, near and above the threshold.
        for (int i = 0; i < 80; i++) begin
            pad_pulse(mixed_charge(), uniform(1500.0, 5000.0));
            if (i % 40 == 39) check("model", "mixed charges");
        end

        // Pile-up closer than the double-pulse resolution.
        for (int i = 0; i < 30; i++) begin
            pad_pulse(uniform(2000.0, 6000.0), uniform(100.0, 1200.0));
            pad_pulse(uniform(2000.0, 6000.0), uniform(3000.0, 5000.0));
        end
        check("model", "pile-up");

        // en low in the middle of the train.
        for (int i = 0; i < 60; i++) begin
            if (i == 20) @(negedge clk) m_en = 0;
            if (i == 40) @(negedge clk) m_en = 1;
            pad_pulse(mixed_charge(), uniform(1500.0, 4000.0));
            if (i == 19 || i == 39) check("model", "en");
        end
        check("model", "en");

        // clr in the middle of the train.
        for (int i = 0; i < 40; i++) begin
            if (i == 20) begin
                check("model", "before clr");
                @(negedge clk) m_clr = 1;
                @(negedge clk) m_clr = 0;
            end
            pad_pulse(mixed_charge(), uniform(1500.0, 4000.0));
        end
        check("model", "clr");

        // Mode toggles, each edge, with the threshold moved to the new mode's 1000 e.
        start_count = m_expected;
        for (int i = 0; i < 60; i++) begin
            if (i == 20) set_mode(1'b0);
            if (i == 40) set_mode(1'b1);
            pad_pulse(uniform(1500.0, 8000.0), uniform(2000.0, 4000.0));
            if (i == 19 || i == 39) check("model", "mode");
        end
        check("model", "mode");
        require(m_expected > start_count, "counts after the mode toggles");

        // Power-down in the middle of the train with a toggle while it lasts, then pulses at the
        // start and across the end of the wake hold-off.
        for (int i = 0; i < 20; i++) begin
            if (i == 10) #333.3 m_pd = 1;
            if (i == 13) set_mode(1'b0);
            if (i == 16) set_mode(1'b1);
            pad_pulse(uniform(1500.0, 8000.0), uniform(2000.0, 4000.0));
        end
        check("model", "pd");
        #171.7 m_pd = 0;
        repeat (5) pad_pulse(uniform(1500.0, 8000.0), uniform(2000.0, 4000.0));
        check("model", "wake hold-off");
        start_count = m_expected;
        #(HOLD_WAKE * 25.0 - 5 * 3000.0 - 45000.0);
        repeat (30) pad_pulse(uniform(1500.0, 8000.0), uniform(2500.0, 3500.0));
        check("model", "end of the wake hold-off");
        require(m_expected - start_count > 0 && m_expected - start_count < 30,
                "pulses straddle the end of the wake hold-off");

        // Reset in the middle of the train.
        repeat (10) pad_pulse(uniform(1500.0, 8000.0), uniform(2000.0, 4000.0));
        check("model", "before reset");
        #777.7 m_rst_n = 0;
        pad_pulse(uniform(1500.0, 8000.0), 2500.0);
        #1234.5 m_rst_n = 1;
        repeat (5) pad_pulse(uniform(1500.0, 8000.0), uniform(2000.0, 4000.0));
        check("model", "reset hold-off, mid-train");
        require(m_expected == 0, "no count in the reset hold-off");
        #(MODEL_HOLD_RESET * 25.0 - 5 * 3000.0 - 30000.0);
        repeat (20) pad_pulse(uniform(1500.0, 8000.0), uniform(2500.0, 3500.0));
        check("model", "after reset");
        require(m_expected > 0 && m_expected < 20, "pulses straddle the end of the reset hold-off");

        // Saturation. Icarus takes about 0.1 s a pulse through the model, so 4096 of them would take
        // minutes: short pulses on the lane's hit line fill the count to 3950 while the model rests,
        // and the model's own hits take it through 4095.
        #20000;
        @(negedge clk) m_clr = 1;
        @(negedge clk) m_clr = 0;
        fill(3950);
        check("model", "filled");
        require(m_expected == 3950, "the fill counts every pulse");
        for (int i = 0; i < 180; i++) begin
            pad_pulse(uniform(2500.0, 5000.0), uniform(2500.0, 3000.0));
            if (i % 60 == 59) check("model", "saturation");
        end
        require(m_expected == 4095, "the model's hits saturate the counter");
        @(negedge clk) m_clr = 1;
        @(negedge clk) m_clr = 0;
        check("model", "clr after saturation");
        repeat (20) pad_pulse(uniform(2500.0, 8000.0), uniform(2000.0, 3000.0));
        check("model", "after saturation");
        require(m_expected > 0, "counting resumes after clr");
    endtask

    // DIRECTED PULSES
    task automatic hit_pulse(input real width_ns);
        p_hit = 1;
        #(width_ns) p_hit = 0;
    endtask

    task automatic wait_edge(input longint n);
        while (p_ref.edges < n) @(posedge clk);
    endtask

    // One short pulse in every clk cycle from edge first on, so that a hold-off one edge longer or
    // shorter moves the count by one.
    task automatic burst(input longint first, input int pulses, input string label);
        int start_count;
        start_count = p_expected;
        wait_edge(first);
        repeat (pulses) begin
            #(uniform(1.0, 20.0));
            hit_pulse(uniform(0.2, 2.0));
            @(posedge clk);
        end
        repeat (4) @(posedge clk);
        check("product", label);
        require(p_expected - start_count > 0 && p_expected - start_count < pulses,
                {"the burst straddles the end of the ", label});
    endtask

    task automatic spaced_pulses(input int pulses, input real width_low, input real width_high);
        repeat (pulses) begin
            hit_pulse(uniform(width_low, width_high));
            #(uniform(100.0, 400.0));
        end
    endtask

    task automatic product_lane();
        longint event_edge;
        int start_count;

        // Reset: pulses in the hold-off are dropped, and counting starts at its last edge.
        #1 p_rst_n = 0;
        #3000.0057 p_rst_n = 1;
        event_edge = p_ref.edges + 1;
        #20000;
        spaced_pulses(10, 0.2, 5.0);
        check("product", "reset hold-off");
        require(p_expected == 0, "no count in the reset hold-off");
        burst(event_edge + HOLD_RESET - 20, 40, "reset hold-off");

        // Pulses much shorter than a clk period, and long ones.
        start_count = p_expected;
        spaced_pulses(30, 0.1, 3.0);
        spaced_pulses(10, 30.0, 2000.0);
        check("product", "pulse width");
        require(p_expected == start_count + 40, "every spaced pulse counts");

        // Pulses in consecutive clk cycles, each counted.
        start_count = p_expected;
        @(posedge clk);
        repeat (50) begin
            #(uniform(3.0, 20.0));
            hit_pulse(0.3);
            @(posedge clk);
        end
        repeat (4) @(posedge clk);
        check("product", "one pulse a cycle");
        require(p_expected == start_count + 50, "a pulse in every cycle counts");

        // en and clr.
        @(negedge clk) p_en = 0;
        spaced_pulses(20, 0.2, 5.0);
        @(negedge clk) p_en = 1;
        spaced_pulses(5, 0.2, 5.0);
        check("product", "en");
        @(negedge clk) p_clr = 1;
        spaced_pulses(3, 0.2, 5.0);
        @(negedge clk) p_clr = 0;
        check("product", "clr");
        require(p_expected == 0, "clr clears");
        spaced_pulses(7, 0.2, 5.0);
        check("product", "after clr");

        // A one-cycle clr at the edge that takes a hit wins over it.
        @(posedge clk);
        #5 hit_pulse(0.5);
        repeat (2) @(posedge clk);
        @(negedge clk) p_clr = 1;
        @(negedge clk) p_clr = 0;
        check("product", "clr with a hit");
        require(p_expected == 0, "clr wins over a hit in its cycle");
        spaced_pulses(7, 0.2, 5.0);
        check("product", "after clr with a hit");

        // Power-down and the wake hold-off.
        #123.4 p_pd = 1;
        spaced_pulses(20, 0.2, 5.0);
        #77.7 p_pd = 0;
        event_edge = p_ref.edges + 1;
        spaced_pulses(20, 0.2, 5.0);
        check("product", "pd");
        burst(event_edge + HOLD_WAKE - 20, 40, "wake hold-off");

        // Mode toggles, each edge.
        #55.5 p_mode = 1;
        event_edge = p_ref.edges + 1;
        burst(event_edge + HOLD_TOGGLE - 20, 40, "toggle hold-off, rising");
        #66.6 p_mode = 0;
        event_edge = p_ref.edges + 1;
        burst(event_edge + HOLD_TOGGLE - 20, 40, "toggle hold-off, falling");

        // A toggle in the wake hold-off leaves the wake hold-off whole.
        #44.4 p_pd = 1;
        #2000 p_pd = 0;
        event_edge = p_ref.edges + 1;
        #5000 p_mode = 1;
        burst(event_edge + HOLD_WAKE - 20, 40, "wake hold-off after a toggle");

        // Saturation, then clr.
        spaced_pulses(4200, 0.2, 5.0);
        check("product", "saturation");
        require(p_expected == 4095, "the pulses saturate the counter");
        @(negedge clk) p_clr = 1;
        @(negedge clk) p_clr = 0;
        spaced_pulses(3, 0.2, 5.0);
        check("product", "after saturation");
        require(p_expected == 3, "counting resumes after clr");
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        fork
            model_lane();
            product_lane();
        join
        $display("model_pulses = %0d", model_pulses);
        $display("model_hits = %0d", model_hits);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "%0d of %0d checks failed", failures, checks);
        $finish;
    end

endmodule
