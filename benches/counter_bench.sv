`timescale 1ps / 1ps

module counter_bench;

    localparam longint FREF_PERIOD = 1_000_000;
    localparam int ARM_CYCLES = 16;

    logic        fref = 1'b0;
    logic        fptat = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [11:0] window = 12'd4095;
    logic [31:0] gain_word = 32'd0;
    logic        done, valid;
    logic [2:0]  flags;
    logic [12:0] count;
    logic [15:0] reading;

    jt_window_counter #(.ARM_CYCLES(ARM_CYCLES)) dut (
        .fref(fref), .fptat(fptat), .rst_n(rst_n), .start(start), .window(window),
        .gain_word(gain_word), .done(done), .valid(valid), .flags(flags), .count(count), .reading(reading)
    );

    always #(FREF_PERIOD / 2) fref = ~fref;

    int failures = 0;
    int reset_unknowns = 0;
    int cases = 0;
    logic watching = 1'b0;
    logic case_over;

    // unknown outputs on every fref edge once reset has been asserted
    always @(posedge fref)
        if (watching) reset_unknowns += unknown_bits({done, valid, flags, count, reading});

    function automatic int unknown_bits(input logic [34:0] value);
        int bits = 0;
        for (int n = 0; n < 35; n++)
            if (value[n] === 1'bx || value[n] === 1'bz) bits++;
        return bits;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s", message);
    endtask

    // one conversion against its exact answer
    task automatic run_case(input string name, input int case_window, input longint period, input longint high,
                            input longint phase, input logic [31:0] case_gain, input int want_count,
                            input int want_flags, input int want_reading);
        longint t_start, t_open, rise;
        int cycles;

        @(negedge fref);
        window = case_window[11:0];
        gain_word = case_gain;
        start = 1'b1;
        @(posedge fref);
        t_start = $time;
        t_open = t_start + ARM_CYCLES * FREF_PERIOD;
        case_over = 1'b0;

        fork
            if (period != 0) begin
                rise = t_open + phase - period * ((t_open + phase - $time) / period);
                while (!case_over) begin
                    #(rise - $time) fptat = 1'b1;
                    #(high) fptat = 1'b0;
                    rise += period;
                end
            end

            begin
                @(negedge fref);
                start = 1'b0;
                @(posedge dut.gate);
                if ($time != t_open) fail($sformatf("%s: gate opened at %0d ps, not %0d ps", name, $time, t_open));

                cycles = 0;
                while (!done && cycles < case_window + 200) begin
                    @(posedge fref);
                    cycles++;
                end

                if (!done) fail($sformatf("%s: no DONE within %0d cycles of the gate", name, cycles));
                else if (count !== want_count[12:0] || flags !== want_flags[2:0] || reading !== want_reading[15:0]
                         || valid !== (want_flags == 0))
                    fail($sformatf("%s: count %0d flags %0d reading %0d valid %b, expected %0d %0d %0d", name,
                                   count, flags, reading, valid, want_count, want_flags, want_reading));
                case_over = 1'b1;
            end
        join

        cases++;
    endtask

    // reset inside a conversion
    task automatic reset_inside_gate();
        @(negedge fref);
        window = 12'd4095;
        start = 1'b1;
        @(negedge fref);
        start = 1'b0;
        repeat (ARM_CYCLES + 100) @(negedge fref);
        #(FREF_PERIOD / 4) rst_n = 1'b0;
        #1;
        if (done !== 1'b0 || valid !== 1'b0 || count !== '0 || reading !== '0 || flags !== '0)
            fail("outputs not cleared at once by reset inside the gate");
        repeat (3) @(negedge fref);
        rst_n = 1'b1;
        repeat (4) @(negedge fref);
        if (dut.state !== dut.IDLE || dut.gate !== 1'b0) fail("counter not idle after reset inside the gate");
    endtask

    initial begin
        string path, line, name;
        int file, case_window, want_count, want_flags, want_reading, fields;
        longint period, high, phase;
        logic [31:0] case_gain;

        if (!$value$plusargs("cases=%s", path)) path = "tests/cases/counter_cases.txt";

        // reset with fptat dead
        #100 rst_n = 1'b0;
        watching = 1'b1;
        repeat (3) @(negedge fref);
        rst_n = 1'b1;
        repeat (4) @(negedge fref);
        if (done !== 1'b0 || valid !== 1'b0 || count !== '0 || reading !== '0)
            fail("outputs not cleared after reset");

        file = $fopen(path, "r");
        if (file == 0) begin
            fail($sformatf("can't open %s", path));
        end else begin
            while (!$feof(file)) begin
                if ($fgets(line, file) == 0) break;
                if (line.len() < 2 || line[0] == "#") continue;
                fields = $sscanf(line, "%s %d %d %d %d %h %d %d %d", name, case_window, period, high, phase,
                                 case_gain, want_count, want_flags, want_reading);
                if (fields != 9) begin
                    fail($sformatf("unread line in %s: %s", path, line));
                    continue;
                end
                run_case(name, case_window, period, high, phase, case_gain, want_count, want_flags, want_reading);
            end
            $fclose(file);
        end

        if (cases < 15) fail($sformatf("only %0d cases ran", cases));

        reset_inside_gate();
        run_case("after_reset_036", 4095, 2777778, 1388889, 500000, 32'hfff0d275, 1475, 0, 19402);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
