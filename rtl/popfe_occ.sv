// Saturating count of hit's leading edges in clk's domain, held off while the channel settles.
module popfe_occ #(
    parameter int unsigned HOLD_RESET  = 800_000, // 20 ms, power-up (9.6 ms extracted, 7.6 ms schematic)
    parameter int unsigned HOLD_WAKE   = 16_000,  // 400 us, wake after pd (321 us extracted, 32 us schematic)
    parameter int unsigned HOLD_TOGGLE = 400      // 10 us, mode toggle (2.3 us)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        hit,
    input  logic        en,
    input  logic        clr,
    input  logic        pd,
    input  logic        mode,
    output logic [11:0] count
);

    localparam int unsigned HOLD_LONGEST = HOLD_RESET > HOLD_WAKE ? HOLD_RESET : HOLD_WAKE;
    localparam int HOLD_WIDTH = $clog2(HOLD_LONGEST + 1);
    localparam logic [HOLD_WIDTH-1:0] RESET_CYCLES  = HOLD_WIDTH'(HOLD_RESET);
    localparam logic [HOLD_WIDTH-1:0] WAKE_CYCLES   = HOLD_WIDTH'(HOLD_WAKE);
    localparam logic [HOLD_WIDTH-1:0] TOGGLE_CYCLES = HOLD_WIDTH'(HOLD_TOGGLE);

    logic                  reset_meta, reset_sync_n;
    logic                  hit_toggle, hit_meta, hit_sync, hit_last;
    logic                  pd_meta, pd_sync;
    logic                  mode_meta, mode_sync, mode_last;
    logic [HOLD_WIDTH-1:0] hold;
    logic                  new_hit, accept;

    // pd's reload takes priority over a toggle in the same cycle, which is right only if it is the longer.
    if (HOLD_TOGGLE > HOLD_WAKE) begin : toggle_longer_than_wake
        $error("HOLD_TOGGLE must not exceed HOLD_WAKE");
    end

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync_n, reset_meta} <= 2'b00;
        else        {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

    // HIT TOGGLE
    // Cleared by rst_n itself: clocked by hit alone, it would stay unknown until the first hit.
    always_ff @(posedge hit or negedge rst_n)
        if (!rst_n) hit_toggle <= 1'b0;
        else        hit_toggle <= ~hit_toggle;

    // SYNCHRONISERS
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            {hit_last, hit_sync, hit_meta}    <= 3'b000;
            {pd_sync, pd_meta}                <= 2'b00;
            {mode_last, mode_sync, mode_meta} <= 3'b000;
        end else begin
            {hit_last, hit_sync, hit_meta}    <= {hit_sync, hit_meta, hit_toggle};
            {pd_sync, pd_meta}                <= {pd_meta, pd};
            {mode_last, mode_sync, mode_meta} <= {mode_sync, mode_meta, mode};
        end

    // HOLD-OFF
    // An event never shortens a longer hold-off already running: a toggle early in the power-up
    // hold-off leaves it whole. While pd is high the wake hold-off is reloaded, so it runs from pd's
    // release.
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n)                                        hold <= RESET_CYCLES;
        else if (pd_sync && hold <= WAKE_CYCLES)                  hold <= WAKE_CYCLES;
        else if (mode_sync != mode_last && hold <= TOGGLE_CYCLES) hold <= TOGGLE_CYCLES;
        else if (hold != '0)                                      hold <= hold - 1'b1;

    // COUNT
    assign new_hit = hit_sync != hit_last;
    assign accept  = new_hit && en && !pd_sync && hold == '0;

    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n)          count <= '0;
        else if (clr)               count <= '0;
        else if (accept && ~&count) count <= count + 1'b1;

endmodule
