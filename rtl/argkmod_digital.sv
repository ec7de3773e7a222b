// ======================================================================
// argkmod_digital.sv  logic top, phases and offset loop
// ======================================================================

module argkmod_digital (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        COMP,
    input  logic        MOD_EN,
    input  logic        ODAC_PRESET,
    input  logic [6:0]  ODAC_CODE,
    output logic [10:0] phase,
    output logic        BS,
    output logic        BS_STB,
    output logic        DMOD,
    output logic [5:0]  selp,
    output logic [5:0]  selpb,
    output logic [5:0]  seln,
    output logic [5:0]  selnb
);

    // ------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------
    // Asserted at once, released on the second clock edge, so that the
    // tick counter never sees a release inside its recovery window.
    logic [1:0] reset_sync;
    logic       rst_n;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_n = reset_sync[1];

    // ------------------------------------------------------------------
    // Phase generator
    // ------------------------------------------------------------------
    // Lines that are high in the safe state (m0, egp, egn, r1a) leave the
    // block inverted, so that outputs held low, by an unpowered block or by
    // a simulator before its first event, also put the readout in its safe
    // state.
    localparam logic [10:0] SAFE_HIGH = 11'b001_0110_0010;

    logic [4:0]  tick;
    logic [10:0] ph;
    logic        period_start;
    logic        period_end;
    logic [8:0]  place;

    assign phase = ph ^ SAFE_HIGH;

    argkmod_phases phases (
        .CLK          (CLK),
        .RST_N        (rst_n),
        .COMP         (COMP),
        .MOD_EN       (MOD_EN),
        .ph           (ph),
        .tick         (tick),
        .BS           (BS),
        .BS_STB       (BS_STB),
        .DMOD         (DMOD),
        .period_start (period_start),
        .period_end   (period_end),
        .place        (place)
    );

    // ------------------------------------------------------------------
    // Offset loop and DAC code
    // ------------------------------------------------------------------
    // The loop counts the bit of a cycle at the edge after the strobe and
    // updates its code at the edge that ends the cycle. The select lines
    // change only at that edge, the one that starts tick 0, where the
    // summing nodes are being reset and absorb the bottom-plate charge.
    // The enable of a cycle is taken at the edge that starts it, as DMOD is.
    logic cycle_end;
    logic enable;

    assign cycle_end = (tick == 5'd31);

    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n)         enable <= 1'b0;
        else if (cycle_end) enable <= MOD_EN && !ODAC_PRESET;
    end

    argkmod_offset offset (
        .CLK          (CLK),
        .RST_N        (rst_n),
        .sample       (BS_STB),
        .cycle_end    (cycle_end),
        .bs           (BS),
        .dmod         (DMOD),
        .period_start (period_start),
        .period_end   (period_end),
        .place        (place),
        .enable       (enable),
        .preset       (ODAC_PRESET),
        .preset_code  (ODAC_CODE),
        .selp         (selp),
        .seln         (seln)
    );

    assign selpb = ~selp;
    assign selnb = ~seln;

endmodule
