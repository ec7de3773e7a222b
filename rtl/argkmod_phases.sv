// ======================================================================
// argkmod_phases.sv  tick counter, phase decode, bit strobe, DMOD
// ======================================================================

module argkmod_phases (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        COMP,
    input  logic        MOD_EN,
    output logic [10:0] ph,
    output logic [4:0]  tick,
    output logic        BS,
    output logic        BS_STB,
    output logic        DMOD,
    output logic        period_start,
    output logic        period_end,
    output logic [8:0]  place
);

    // ------------------------------------------------------------------
    // Phase lines
    // ------------------------------------------------------------------
    localparam int M1  = 0;
    localparam int M0  = 1;
    localparam int E1  = 2;
    localparam int E2P = 3;
    localparam int E2N = 4;
    localparam int EGP = 5;
    localparam int EGN = 6;
    localparam int EKV = 7;
    localparam int R1A = 8;
    localparam int S1B = 9;
    localparam int Q1  = 10;

    localparam logic [4:0] TICK_STROBE = 5'd15;
    localparam logic [4:0] TICK_SAMPLE = 5'd16;

    // Phase word during tick t, with the bit and the modulation of this cycle
    function automatic logic [10:0] phase_word(input logic [4:0] t, input logic bit_value,
                                               input logic modulate);
        logic reset_mass, sense, feedback, settle, kick, ground;
        logic [10:0] word;

        reset_mass = (t < 5'd8);
        sense      = (t < 5'd16);
        feedback   = (t[4:3] == 2'b10);
        settle     = (t == 5'd24) || (t == 5'd25) || (t == 5'd31);
        kick       = (t >= 5'd26) && (t <= 5'd30);
        ground     = settle || (kick && !modulate);

        word      = '0;
        word[M1]  = reset_mass;
        word[M0]  = !reset_mass;
        word[E1]  = sense;
        word[E2P] = feedback && !bit_value;
        word[E2N] = feedback && bit_value;
        word[EGP] = (feedback && bit_value) || ground;
        word[EGN] = (feedback && !bit_value) || ground;
        word[EKV] = kick && modulate;
        word[R1A] = !(sense && !reset_mass);
        word[S1B] = sense && !reset_mass;
        word[Q1]  = (t == TICK_STROBE);
        return word;
    endfunction

    // ------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------
    logic [9:0] cycle;
    logic [4:0] tick_next;
    logic [9:0] cycle_next;
    logic       cycle_start;
    logic       bit_next;
    logic       modulate_next;

    assign tick_next     = tick + 5'd1;
    assign cycle_start   = (tick_next == 5'd0);
    assign cycle_next    = cycle_start ? cycle + 10'd1 : cycle;
    assign bit_next      = (tick_next == TICK_SAMPLE) ? COMP : BS;

    // MOD_EN is taken once a cycle, so a late or metastable sample has
    // settled long before ticks 26 to 30 decode it
    assign modulate_next = cycle_start ? (MOD_EN && !cycle_next[9]) : DMOD;

    // first and last cycle of a modulation period
    assign period_start = (cycle == 10'd0);
    assign period_end   = (cycle == 10'h3ff);
    assign place        = cycle[8:0];

    // ------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------
    // Reset holds tick 31, whose phase word is the safe state, so that the
    // first edge after reset starts tick 0 of cycle 0.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            tick   <= 5'd31;
            cycle  <= 10'h3ff;
            BS     <= 1'b0;
            BS_STB <= 1'b0;
            DMOD   <= 1'b0;
            ph     <= phase_word(5'd31, 1'b0, 1'b0);
        end else begin
            tick   <= tick_next;
            cycle  <= cycle_next;
            BS     <= bit_next;
            BS_STB <= (tick_next == TICK_SAMPLE);
            DMOD   <= modulate_next;
            ph     <= phase_word(tick_next, bit_next, modulate_next);
        end
    end

endmodule
