// ======================================================================
// argkmod_digital_tb.sv  whole logic against the offset model, with resets
// ======================================================================

`timescale 1ns/1ps

module argkmod_digital_tb;

    localparam realtime HALF_PERIOD   = 62.5;
    localparam int      RELEASE_EDGES = 2;
    localparam int      PRINT_LIMIT   = 10;

    // ------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------
    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        COMP = 1'b0;
    logic        MOD_EN = 1'b0;
    logic        ODAC_PRESET = 1'b0;
    logic [6:0]  ODAC_CODE = 7'd0;
    logic [10:0] phase;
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

    always #(HALF_PERIOD) CLK = !CLK;

    wire [37:0] outputs = {selnb, seln, selpb, selp, DMOD, BS_STB, BS, phase};

    // ------------------------------------------------------------------
    // Cycle position, counted from the edges after each release
    // ------------------------------------------------------------------
    int ref_tick = 31;
    int ref_cycle = -1;
    int release_count = 0;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            ref_tick      = 31;
            ref_cycle     = -1;
            release_count = 0;
        end else if (release_count < RELEASE_EDGES) begin
            release_count++;
        end else begin
            ref_tick = (ref_tick + 1) % 32;
            if (ref_tick == 0) ref_cycle++;
        end
    end

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------
    int          failures = 0;
    int          printed = 0;
    int          row = 0;
    logic [37:0] unknown_mask = '0;
    string       case_name = "";

    task automatic fail(input string what);
        failures++;
        if (printed < PRINT_LIMIT)
            $display("FAIL %s row %0d tick %0d: %s", case_name, row, ref_tick, what);
        printed++;
    endtask

    // every output bit in the middle of every tick, reset included
    always @(negedge CLK) begin
        if ($isunknown(outputs))
            for (int i = 0; i < 38; i++)
                if ($isunknown(outputs[i])) unknown_mask[i] = 1'b1;
    end

    function automatic int rtl_code();
        if (selp != 6'd0 && seln != 6'd0) return 1000;
        if (selpb !== ~selp || selnb !== ~seln) return 1001;
        return int'(seln) - int'(selp);
    endfunction

    task automatic expect_safe(input string name);
        if (phase !== 11'd0 || BS !== 1'b0 || BS_STB !== 1'b0 || DMOD !== 1'b0 ||
            selp !== 6'd0 || seln !== 6'd0 || selpb !== 6'h3f || selnb !== 6'h3f)
            fail($sformatf("%s: outputs %h are not the safe state", name, outputs));
    endtask

    task automatic wait_tick(input int t);
        do @(negedge CLK); while (ref_tick != t);
    endtask

    function automatic logic [6:0] pins(input int value);
        return (value < 0) ? {1'b1, 6'(-value)} : {1'b0, 6'(value)};
    endfunction

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------
    // Row n holds COMP, MOD_EN, ODAC_PRESET and ODAC_CODE during cycle n
    // from tick 8, a reset flag, and the model's code for cycle n + 1. A
    // reset row asserts RST_N in tick 20, so its bit is never taken, and
    // the next row is cycle 0 of a new run, whose code is the preset code
    // or 0.
    string stimulus_path, report_path, line, key;
    int    stimulus, report, rows, fields;
    int    comp_pin, mod_en_pin, preset_pin, code_pin, reset_flag, expected, next_expected;
    int    code;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus=");
        if (!$value$plusargs("report=%s", report_path)) $fatal(1, "no +report=");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0) $fatal(1, "cannot open %s", stimulus_path);
        rows = -1;
        forever begin
            if ($fgets(line, stimulus) == 0) $fatal(1, "stimulus ends inside its header");
            fields = $sscanf(line, "%s", key);
            if (key == "columns") break;
            else if (key == "case") fields = $sscanf(line, "case %s", case_name);
            else if (key == "rows") fields = $sscanf(line, "rows %d", rows);
            else $fatal(1, "unknown header line: %s", line);
            if (fields != 1) $fatal(1, "garbled header line: %s", line);
        end
        if (case_name == "" || rows <= 0) $fatal(1, "header lacks the case name or row count");

        for (row = 0; row < rows; row++) begin
            if ($fscanf(stimulus, "%d %d %d %d %d %d\n", comp_pin, mod_en_pin, preset_pin, code_pin,
                        reset_flag, next_expected) != 6)
                $fatal(1, "stimulus row %0d is garbled or missing", row);
            if ({comp_pin, mod_en_pin, preset_pin, reset_flag} & ~{4{32'd1}} ||
                code_pin < -63 || code_pin > 63 || next_expected < -63 || next_expected > 63)
                $fatal(1, "stimulus row %0d holds a value out of range", row);

            if (ref_cycle < 0) begin
                // pins before the release, so that the first edge takes them
                MOD_EN      = mod_en_pin[0];
                ODAC_PRESET = preset_pin[0];
                ODAC_CODE   = pins(code_pin);
                expected    = preset_pin ? code_pin : 0;
                @(negedge CLK) expect_safe("reset held");
                RST_N = 1'b1;
                wait_tick(0);
            end

            // code of this cycle in ticks 0 to 31
            code = rtl_code();
            if (code != expected) fail($sformatf("code %0d at tick 0, model %0d", code, expected));

            wait_tick(8);
            COMP        = comp_pin[0];
            MOD_EN      = mod_en_pin[0];
            ODAC_PRESET = preset_pin[0];
            ODAC_CODE   = pins(code_pin);

            if (reset_flag) begin
                wait_tick(20);
                #20 RST_N = 1'b0;
                #1 expect_safe("reset in tick 20");
                repeat (3) @(negedge CLK) expect_safe("reset held");
                continue;
            end

            wait_tick(31);
            if (rtl_code() != code) fail("code moved inside the cycle");
            expected = next_expected;
            @(negedge CLK);
        end
        if ($fscanf(stimulus, "%d", comp_pin) == 1) $fatal(1, "stimulus has more rows than its header");
        $fclose(stimulus);

        report = $fopen(report_path, "w");
        if (report == 0) $fatal(1, "cannot write %s", report_path);
        $fdisplay(report, "case %s", case_name);
        $fdisplay(report, "cycles %0d", rows);
        $fdisplay(report, "failures %0d", failures);
        $fdisplay(report, "unknown_outputs %0d", $countones(unknown_mask));
        $fdisplay(report, "end");
        $fclose(report);
        $finish;
    end

endmodule
