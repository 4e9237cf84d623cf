// -----------------------------------------------------------------------------
// sar10_ctrl.sv  conversion control of the sar10 converter
// -----------------------------------------------------------------------------
module sar10_ctrl #(
    parameter int STARTUP = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       q,
    output logic [9:0] b,
    output logic       trk,
    output logic       hold,
    output logic       zero,
    output logic       rst,
    output logic       cen,
    output logic [9:0] d,
    output logic       eoc
);

    localparam logic [3:0] PHASE_S   = 4'd0;
    localparam logic [3:0] PHASE_C9  = 4'd10;
    localparam logic [3:0] PHASE_C10 = 4'd11;

    // reset synchroniser
    // rst_n falls with the rail and may rise at any point of the clock, so its
    // release is taken through two flip-flops.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // enable synchroniser
    // Cleared by rst_n itself, so that it fills while the reset is released.
    logic [1:0] en_sync;
    logic       enabled;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) en_sync <= 2'b00;
        else        en_sync <= {en_sync[0], en};

    assign enabled = en_sync[1];

    // start-up count
    localparam int COUNT_BITS = (STARTUP > 1) ? $clog2(STARTUP + 1) : 1;

    logic [COUNT_BITS-1:0] startup;
    logic                  ready;

    assign ready = (startup == COUNT_BITS'(STARTUP));

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)    startup <= '0;
        else if (!ready) startup <= startup + 1'b1;

    // frame: S, then C0 to C10
    // A frame that has started always runs to its end, whatever en does, so
    // that its code is presented with eoc.
    logic       active;
    logic [3:0] phase;
    logic       next_active;
    logic [3:0] next_phase;

    always_comb begin
        next_active = active;
        next_phase  = phase;
        if (!active) begin
            next_active = ready && enabled;
            next_phase  = PHASE_S;
        end else if (phase == PHASE_C10) begin
            next_active = enabled;
            next_phase  = PHASE_S;
        end else begin
            next_phase  = phase + 4'd1;
        end
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            active <= 1'b0;
            phase  <= PHASE_S;
        end else begin
            active <= next_active;
            phase  <= next_phase;
        end

    // SAR register: N flip-flops with OR-gate memorisation
    // The bit under trial is the lowest bit set. A bit with any set bit (or
    // the end marker) below it is memorised, the trial bit takes the
    // comparator's decision, and the bit below it becomes the next trial.
    logic [9:0] sar;
    logic       marker;
    logic [9:0] lower;
    logic [9:0] trial;
    logic [9:0] above;
    logic [9:0] next_sar;

    assign lower = {lower[8:0] | sar[8:0], marker};
    assign trial = sar & ~lower;
    assign above = {1'b0, trial[9:1]};

    always_comb begin
        for (int k = 0; k < 10; k++)
            if (lower[k])      next_sar[k] = sar[k];
            else if (trial[k]) next_sar[k] = q;
            else               next_sar[k] = above[k];
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            sar    <= 10'd0;
            marker <= 1'b0;
        end else if (!next_active || next_phase == PHASE_S) begin
            sar    <= 10'd0;
            marker <= 1'b0;
        end else if (phase == PHASE_S) begin
            sar    <= 10'b10_0000_0000;
            marker <= 1'b0;
        end else begin
            sar    <= next_sar;
            marker <= marker | trial[0];
        end

    assign b = sar;

    // output register
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            d   <= 10'd0;
            eoc <= 1'b0;
        end else begin
            eoc <= active && phase == PHASE_C10;
            if (active && phase == PHASE_C10) d <= sar;
        end

    // sampler, ladder reset and comparator enables
    // trk and the reset requests follow the frame on the rising edge. The
    // resets open on the falling edge inside S, which is the sampling instant,
    // so they never race the MSB trial set on the next rising edge.
    // The sampler tracks only in S. Its bootstrap capacitor charges while the
    // switch is open, so after reset and in idle it is open and the first S
    // after a wake samples with a charged capacitor; the summing node and the
    // ladder are held at their reset levels in idle.
    // The comparator decides in every cycle but S while enabled, in C10 too,
    // with its decision unused there: its PMOS source node then starts every
    // C0 of a running stream from the same state, one idle cycle after a
    // decision. After a wake with en high it also decides in the start-up
    // cycle, so the first frame gets the same kick on top and topr as every
    // later one. While en is low it rests, and a frame started by en rising
    // from idle has no decision before it: its first decision, in C0, follows
    // a rest as long as the idle.
    logic tracking;
    logic resetting;
    logic released;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            tracking  <= 1'b0;
            resetting <= 1'b1;
            hold      <= 1'b0;
            cen       <= 1'b0;
        end else begin
            tracking  <= next_active && next_phase == PHASE_S;
            resetting <= !next_active || next_phase == PHASE_S;
            hold      <= next_active && next_phase != PHASE_S;
            cen       <= next_active ? next_phase != PHASE_S : enabled;
        end

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) released <= 1'b0;
        else          released <= active && phase == PHASE_S;

    assign trk  = tracking;
    assign zero = resetting & ~released;
    assign rst  = resetting & ~released;

endmodule
