// ======================================================================
// argkmod_phases_tb.sv  self-checking bench of the phase logic
// ======================================================================

`timescale 1ns/1ps

module argkmod_phases_tb;

    localparam realtime     HALF_PERIOD   = 62.5;
    localparam int          RELEASE_EDGES = 2;
    localparam int          PRINT_LIMIT   = 20;
    localparam logic [10:0] SAFE_WORD     = 11'b001_0110_0010;

    // ------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------
    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        COMP = 1'b0;
    logic        MOD_EN = 1'b1;
    logic        ODAC_PRESET = 1'b1;
    logic [6:0]  ODAC_CODE = 7'd30;
    logic [10:0] phase;
    logic [10:0] ph;
    logic        BS, BS_STB, DMOD;
    logic [5:0]  selp, selpb, seln, selnb;

    argkmod_digital dut (
        .CLK         (CLK),
        .RST_N       (RST_N),
        .COMP        (COMP),
        .MOD_EN      (MOD_EN),
        .ODAC_PRESET (ODAC_PRESET),
        .ODAC_CODE   (ODAC_CODE),
        .phase       (phase),
        .BS          (BS),
        .BS_STB      (BS_STB),
        .DMOD        (DMOD),
        .selp        (selp),
        .selpb       (selpb),
        .seln        (seln),
        .selnb       (selnb)
    );

    // Phase lines at their active-high sense; the pins carry the lines that
    // are high in the safe state inverted
    assign ph = phase ^ SAFE_WORD;

    // Same order as the bridge list of the whole-readout benches
    wire [37:0] outputs = {selnb, seln, selpb, selp, DMOD, BS_STB, BS, phase};

    // ------------------------------------------------------------------
    // Clock, stoppable in the low state
    // ------------------------------------------------------------------
    logic clock_run = 1'b1;

    initial forever begin
        #(HALF_PERIOD);
        if (clock_run || CLK) CLK = !CLK;
    end

    // ------------------------------------------------------------------
    // Phase table, tick 0 on the left
    // ------------------------------------------------------------------
    // 1 and 0 are fixed levels, B is the bit, b its complement,
    // K is DMOD and k its complement.
    function automatic string table_row(input int line);
        case (line)
            0:       return "11111111000000000000000000000000";  // m1
            1:       return "00000000111111111111111111111111";  // m0
            2:       return "11111111111111110000000000000000";  // e1
            3:       return "0000000000000000bbbbbbbb00000000";  // e2p
            4:       return "0000000000000000BBBBBBBB00000000";  // e2n
            5:       return "0000000000000000BBBBBBBB11kkkkk1";  // egp
            6:       return "0000000000000000bbbbbbbb11kkkkk1";  // egn
            7:       return "00000000000000000000000000KKKKK0";  // ekv
            8:       return "11111111000000001111111111111111";  // r1a
            9:       return "00000000111111110000000000000000";  // s1b
            default: return "00000000000000010000000000000000";  // q1
        endcase
    endfunction

    function automatic logic table_level(input int line, input int t, input logic bit_value,
                                         input logic modulate);
        string row;
        row = table_row(line);
        case (row[t])
            "1":     return 1'b1;
            "0":     return 1'b0;
            "B":     return bit_value;
            "b":     return !bit_value;
            "K":     return modulate;
            "k":     return !modulate;
            default: return 1'bx;
        endcase
    endfunction

    function automatic string output_name(input int index);
        string names [11];
        names = '{"m1", "m0", "e1", "e2p", "e2n", "egp", "egn", "ekv", "r1a", "s1b", "q1"};
        if (index < 11)  return names[index];
        if (index == 11) return "BS";
        if (index == 12) return "BS_STB";
        if (index == 13) return "DMOD";
        if (index < 20)  return $sformatf("selp%0d", index - 14);
        if (index < 26)  return $sformatf("selpb%0d", index - 20);
        if (index < 32)  return $sformatf("seln%0d", index - 26);
        return $sformatf("selnb%0d", index - 32);
    endfunction

    // ------------------------------------------------------------------
    // Reference model, counted from the edges after reset
    // ------------------------------------------------------------------
    int         ref_tick;
    int         ref_cycle;
    int         release_count;
    logic       ref_bit;
    logic       ref_modulate;
    logic [5:0] ref_selp;
    logic [5:0] ref_seln;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            ref_tick      = 31;
            ref_cycle     = -1;
            release_count = 0;
            ref_bit       = 1'b0;
            ref_modulate  = 1'b0;
            ref_selp      = 6'd0;
            ref_seln      = 6'd0;
        end else if (release_count < RELEASE_EDGES) begin
            release_count++;
        end else begin
            ref_tick = (ref_tick + 1) % 32;
            if (ref_tick == 0) begin
                ref_cycle++;
                ref_modulate = MOD_EN && ((ref_cycle / 512) % 2 == 0);
                ref_selp     = (ODAC_PRESET && ODAC_CODE[6])  ? ODAC_CODE[5:0] : 6'd0;
                ref_seln     = (ODAC_PRESET && !ODAC_CODE[6]) ? ODAC_CODE[5:0] : 6'd0;
            end
            if (ref_tick == 16) ref_bit = COMP;
        end
    end

    function automatic logic [37:0] expected_outputs();
        logic [10:0] word;
        for (int line = 0; line < 11; line++)
            word[line] = table_level(line, ref_tick, ref_bit, ref_modulate);
        return {~ref_seln, ref_seln, ~ref_selp, ref_selp, ref_modulate,
                (ref_tick == 16 && ref_cycle >= 0), ref_bit, word ^ SAFE_WORD};
    endfunction

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------
    int          failures = 0;
    int          printed = 0;
    logic [37:0] unknown_mask = '0;

    task automatic fail(input string what);
        failures++;
        if (printed < PRINT_LIMIT)
            $display("FAIL %0t ns cycle %0d tick %0d: %s", $time, ref_cycle, ref_tick, what);
        printed++;
    endtask

    // Every output against the table in the middle of every tick
    always @(negedge CLK) begin
        logic [37:0] expected;
        expected = expected_outputs();
        for (int i = 0; i < 38; i++) begin
            if ($isunknown(outputs[i])) unknown_mask[i] = 1'b1;
            if (outputs[i] !== expected[i])
                fail($sformatf("%s is %b, table says %b", output_name(i), outputs[i], expected[i]));
        end
    end

    // Outputs move only at a clock edge or at the reset edge
    realtime last_clock_edge = -1.0;
    realtime last_reset_edge = -1.0;

    always @(posedge CLK) last_clock_edge = $realtime;
    always @(negedge RST_N) last_reset_edge = $realtime;

    always @(outputs) begin
        if ($realtime > 0 && $realtime != last_clock_edge && $realtime != last_reset_edge)
            fail($sformatf("outputs changed between edges to %h", outputs));
    end

    task automatic expect_word(input string name, input logic [10:0] word);
        if (ph !== word) fail($sformatf("%s: ph is %b, expected %b", name, ph, word));
    endtask

    task automatic expect_safe(input string name);
        if (phase !== 11'd0 || BS !== 1'b0 || BS_STB !== 1'b0 || DMOD !== 1'b0 ||
            selp !== 6'd0 || seln !== 6'd0 || selpb !== 6'h3f || selnb !== 6'h3f)
            fail($sformatf("%s: outputs %h are not the safe state", name, outputs));
    endtask

    // ------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------
    int seed = 20250611;

    // Waits for the middle of the given tick
    task automatic wait_tick(input int t);
        do @(negedge CLK); while (ref_tick != t);
    endtask

    task automatic wait_cycle_tick(input int cycle, input int t);
        do @(negedge CLK); while (ref_cycle != cycle || ref_tick != t);
    endtask

    task automatic run_random_cycles(input int count);
        repeat (32 * count) begin
            @(negedge CLK);
            COMP = $random(seed);
        end
    endtask

    task automatic report_case(input string name, input int first_failure);
        $display("case %-20s %0d failures", name, failures - first_failure);
    endtask

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------
    // Preset, pins, then the expected selp and seln
    logic [19:0] preset_cases [13] = '{
        {1'b1, 7'b0_011110, 6'd0,  6'd30},
        {1'b1, 7'b1_010001, 6'd17, 6'd0},
        {1'b1, 7'b0_111111, 6'd0,  6'd63},
        {1'b1, 7'b1_111111, 6'd63, 6'd0},
        {1'b1, 7'b0_000000, 6'd0,  6'd0},
        {1'b1, 7'b1_000000, 6'd0,  6'd0},
        {1'b1, 7'b0_000001, 6'd0,  6'd1},
        {1'b1, 7'b1_000001, 6'd1,  6'd0},
        {1'b1, 7'b0_100000, 6'd0,  6'd32},
        {1'b1, 7'b1_100000, 6'd32, 6'd0},
        {1'b0, 7'b0_101101, 6'd0,  6'd0},
        {1'b0, 7'b1_101101, 6'd0,  6'd0},
        {1'b1, 7'b0_011110, 6'd0,  6'd30}
    };

    logic       case_preset;
    logic [6:0] case_code;
    logic [5:0] case_selp;
    logic [5:0] case_seln;

    int    first_failure;
    string row;
    int   dmod_count [3];
    logic dmod_by_cycle [1028];
    logic first_run = 1'b1;

    // DMOD in every cycle of the first run after reset
    always @(negedge CLK) begin
        if (first_run && ref_tick == 5 && ref_cycle >= 0 && ref_cycle < 1028)
            dmod_by_cycle[ref_cycle] = DMOD;
    end

    initial begin
        for (int line = 0; line < 11; line++) begin
            row = table_row(line);
            if (row.len() != 32) $fatal(1, "table row %0d is not 32 ticks", line);
        end

        // Reset with the clock running
        first_failure = failures;
        repeat (6) begin
            @(negedge CLK);
            COMP = $random(seed);
            expect_safe("reset_state");
        end
        report_case("reset_state", first_failure);

        // Release, two synchroniser edges, then tick 0 of cycle 0. The
        // literal words catch a table shifted by one tick.
        first_failure = failures;
        COMP = 1'b0;
        RST_N = 1'b1;
        @(negedge CLK) expect_safe("first_edge");
        @(negedge CLK) expect_safe("second_edge");
        @(negedge CLK) expect_word("tick 0", 11'b001_0000_0101);
        if (DMOD !== 1'b1 || seln !== 6'd30) fail("tick 0: DMOD or preset not taken at cycle start");
        wait_tick(7);  expect_word("tick 7",  11'b001_0000_0101);
        wait_tick(8);  expect_word("tick 8",  11'b010_0000_0110);
        wait_tick(14); COMP = 1'b0;
        wait_tick(15); expect_word("tick 15", 11'b110_0000_0110);
        COMP = 1'b1;
        wait_tick(16); expect_word("tick 16", 11'b001_0011_0010);
        if (BS !== 1'b1 || BS_STB !== 1'b1) fail("tick 16: COMP high at the sampling edge not in BS");
        COMP = 1'b0;
        wait_tick(17); if (BS_STB !== 1'b0) fail("tick 17: BS_STB still high");
        wait_tick(23); expect_word("tick 23", 11'b001_0011_0010);
        wait_tick(24); expect_word("tick 24", 11'b001_0110_0010);
        wait_tick(26); expect_word("tick 26", 11'b001_1000_0010);
        wait_tick(30); expect_word("tick 30", 11'b001_1000_0010);
        wait_tick(31); expect_word("tick 31", 11'b001_0110_0010);
        report_case("tick_anchor", first_failure);

        // COMP high at the edges of ticks 15 and 17 only
        first_failure = failures;
        wait_tick(14); COMP = 1'b1;
        wait_tick(15); COMP = 1'b0;
        wait_tick(16); COMP = 1'b1;
        expect_word("tick 16, bit 0", 11'b001_0100_1010);
        if (BS !== 1'b0) fail("BS took COMP from a neighbouring edge");
        wait_tick(17); COMP = 1'b0;
        report_case("bs_sampling", first_failure);

        // Preset decode, pins moved at a random tick of the cycle before
        first_failure = failures;
        for (int i = 0; i < 13; i++) begin
            {case_preset, case_code, case_selp, case_seln} = preset_cases[i];
            wait_tick(2 + ({$random(seed)} % 29));
            ODAC_PRESET = case_preset;
            ODAC_CODE   = case_code;
            wait_tick(3);
            if (selp !== case_selp || seln !== case_seln ||
                selpb !== ~case_selp || selnb !== ~case_seln)
                fail($sformatf("preset %b code %b gives selp %b seln %b", case_preset,
                               case_code, selp, seln));
        end
        report_case("preset_decode", first_failure);

        // DMOD over the first 1024 cycles and into the next period
        first_failure = failures;
        while (ref_cycle < 1028) run_random_cycles(1);
        dmod_count = '{0, 0, 0};
        for (int cycle = 0; cycle < 1028; cycle++) begin
            if (cycle < 512)       dmod_count[0] += dmod_by_cycle[cycle];
            else if (cycle < 1024) dmod_count[1] += dmod_by_cycle[cycle];
            else                   dmod_count[2] += dmod_by_cycle[cycle];
        end
        if (dmod_count[0] != 512)
            fail($sformatf("DMOD high in %0d of the first 512 cycles", dmod_count[0]));
        if (dmod_count[1] != 0)
            fail($sformatf("DMOD high in %0d of cycles 512 to 1023", dmod_count[1]));
        if (dmod_count[2] != 4)
            fail($sformatf("DMOD high in %0d of cycles 1024 to 1027", dmod_count[2]));
        report_case("dmod_sequence", first_failure);

        // MOD_EN low in the middle of a cycle takes effect at the next one
        first_failure = failures;
        wait_cycle_tick(1029, 9);  MOD_EN = 1'b0;
        wait_tick(28);
        if (DMOD !== 1'b1 || ph[7] !== 1'b1) fail("MOD_EN acted inside the cycle");
        wait_cycle_tick(1031, 28);
        if (DMOD !== 1'b0 || ph[7] !== 1'b0 || ph[5] !== 1'b1 || ph[6] !== 1'b1)
            fail("MOD_EN low: 3K is not grounded");
        wait_cycle_tick(1033, 20); MOD_EN = 1'b1;
        wait_tick(28);
        if (DMOD !== 1'b0 || ph[7] !== 1'b0) fail("MOD_EN acted inside the cycle");
        wait_cycle_tick(1034, 28);
        if (DMOD !== 1'b1 || ph[7] !== 1'b1) fail("MOD_EN high: DMOD not back");
        report_case("mod_en", first_failure);

        // Reset in 3K with DMOD high, then in phase 2 with the clock stopped
        first_failure = failures;
        wait_cycle_tick(1036, 28);
        first_run = 1'b0;
        #20 RST_N = 1'b0;
        #1 expect_safe("reset in 3K");
        repeat (3) @(negedge CLK) expect_safe("reset held");
        RST_N = 1'b1;
        wait_cycle_tick(3, 20);
        clock_run = 1'b0;
        #1000 RST_N = 1'b0;
        #1 expect_safe("reset with the clock stopped");
        #1000 RST_N = 1'b1;
        #500 clock_run = 1'b1;
        wait_cycle_tick(0, 5);
        if (DMOD !== 1'b1) fail("DMOD low in the first cycle after reset");
        run_random_cycles(8);
        report_case("reset_mid_cycle", first_failure);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_mask));
        if (failures != 0 || unknown_mask != '0) $fatal(1, "logic bench failed");
        $finish;
    end

endmodule
