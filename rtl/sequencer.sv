// =============================================================================
// sequencer.sv                                  Ledro wake-up sequencer
// =============================================================================

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic power_good,
    output logic bias_en,
    output logic amp_en,
    output logic full_drive,
    output logic pgood
);

    // -------------------------------------------------------------------------
    // States and lengths
    // -------------------------------------------------------------------------

    // Thermometer codes, so that every output is a flip-flop output and the
    // enables never glitch on a state change.
    typedef enum logic [2:0] {
        OFF  = 3'b000,
        BIAS = 3'b001,
        SOFT = 3'b011,
        ON   = 3'b111
    } state_t;

    localparam int BIAS_CYCLES    = 12;
    localparam int SOFT_CYCLES    = 24;
    localparam int OFF_MIN_CYCLES = 4;
    localparam int GOOD_CYCLES    = 4;

    logic       gated_clk;
    logic       clock_enable;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] en_sync;
    logic       request;
    state_t     state;
    state_t     state_next;
    logic [4:0] count;
    logic [4:0] count_next;
    logic       off_done;
    logic       soft_done;
    logic [1:0] good_sync;
    logic       in_band;
    logic [1:0] good_count;
    logic       good_held;
    logic       pgood_next;
    logic       pgood_q;

    // -------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------

    // en opens the gate without synchronization. While the machine rests in
    // OFF every flop holds D equal to Q except the first synchronizer stage,
    // so a runt gated_clk pulse from en moving at a clk edge changes nothing.
    // The gate stays open until the synchronizers are empty, reset is
    // released and the OFF minimum has run, so the clock stops only at rest.
    assign clock_enable = en | (|en_sync) | ~reset_n | (state != OFF) | ~off_done;

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (clock_enable)
    );

    // -------------------------------------------------------------------------
    // Reset and wake request synchronizers
    // -------------------------------------------------------------------------

    // Reset is asserted at once and released on the gated clock
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) en_sync <= 2'b00;
        else          en_sync <= {en_sync[0], en};
    end

    assign request = en_sync[1];

    // -------------------------------------------------------------------------
    // Power-good synchronizer
    // -------------------------------------------------------------------------

    // Cleared in OFF, so a stale in-band level from the last wake cannot
    // shorten the next SOFT, and the stages rest at 0 while the clock is gated.
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n)          good_sync <= 2'b00;
        else if (state == OFF) good_sync <= 2'b00;
        else                   good_sync <= {good_sync[0], power_good};
    end

    assign in_band = good_sync[1];

    // -------------------------------------------------------------------------
    // State machine
    // -------------------------------------------------------------------------

    // An en pulse that only one clk edge samples gives a single BIAS cycle
    // and then a full OFF minimum.
    assign off_done  = (count == 5'(OFF_MIN_CYCLES - 1));
    assign soft_done = (count == 5'(SOFT_CYCLES - 1));

    always_comb begin
        state_next = state;
        case (state)
            OFF:     if (request && off_done)                state_next = BIAS;
            BIAS:    if (!request)                           state_next = OFF;
                     else if (count == 5'(BIAS_CYCLES - 1))  state_next = SOFT;
            SOFT:    if (!request)                           state_next = OFF;
                     else if (soft_done && in_band)          state_next = ON;
            ON:      if (!request)                           state_next = OFF;
            default:                                         state_next = OFF;
        endcase
    end

    // Count resets on every state change and stops once it has nothing to
    // time. SOFT holds at its minimum while the output is short of its band,
    // so an overload stays there under the current bound.
    always_comb begin
        if (state_next != state)                    count_next = 5'd0;
        else if (state == ON)                       count_next = count;
        else if (state == OFF && off_done)          count_next = count;
        else if (state == SOFT && soft_done)        count_next = count;
        else                                        count_next = count + 5'd1;
    end

    // Reset starts a full OFF minimum, so a reset while ON cannot shorten it
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= OFF;
            count <= 5'd0;
        end else begin
            state <= state_next;
            count <= count_next;
        end
    end

    // -------------------------------------------------------------------------
    // pgood deglitch
    // -------------------------------------------------------------------------

    // pgood rises only after in_band has been high for GOOD_CYCLES edges, and
    // falls on the first edge that sees in_band low. The run counts from SOFT,
    // so a wake that ends on a steady output asserts pgood on entering ON.
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n)                               good_count <= 2'd0;
        else if (!in_band || state == OFF)          good_count <= 2'd0;
        else if (!good_held)                        good_count <= good_count + 2'd1;
    end

    assign good_held  = (good_count == 2'(GOOD_CYCLES - 1));
    assign pgood_next = (state_next == ON) && in_band && good_held;

    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) pgood_q <= 1'b0;
        else          pgood_q <= pgood_next;
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    assign bias_en    = state[0];
    assign amp_en     = state[1];
    assign full_drive = state[2];
    assign pgood      = pgood_q;

endmodule
