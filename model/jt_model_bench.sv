`timescale 1ns / 1ps

// Runs the jobs of +jobs=FILE on the loop model, one line each: the model's own average of f_PTAT
// over whole periods after a settle, then, where a window is given, one conversion of the window
// counter's RTL. Prints one result line a job.
module jt_model_bench;

    localparam real FREF_PERIOD_NS = 1000.0;

    logic        fref = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [11:0] window = '0;
    logic [31:0] gain_word = '0;
    logic        done, valid;
    logic [2:0]  flags;
    logic [12:0] count;
    logic [15:0] reading;
    wire         fptat;

    jt_loop_model loop (.fptat(fptat));

    jt_window_counter counter (
        .fref(fref), .fptat(fptat), .rst_n(rst_n), .start(start), .window(window),
        .gain_word(gain_word), .done(done), .valid(valid), .flags(flags), .count(count), .reading(reading)
    );

    always #(FREF_PERIOD_NS / 2) fref = ~fref;

    // edges inside the averaging window and each half of it
    real window_start_ns, window_stop_ns, middle_ns;
    real edge_first [3], edge_last [3];
    int  edge_count [3];
    bit  measuring = 0;

    task automatic clear_edges();
        for (int n = 0; n < 3; n++) begin
            edge_first[n] = 0.0;
            edge_last[n] = 0.0;
            edge_count[n] = 0;
        end
    endtask

    task automatic take_edge(input int n, input real now);
        if (edge_count[n] == 0) edge_first[n] = now;
        edge_last[n] = now;
        edge_count[n]++;
    endtask

    always @(posedge fptat) if (measuring) begin
        real now;
        now = $realtime;
        if (now >= window_start_ns && now <= window_stop_ns) begin
            take_edge(0, now);
            if (now <= middle_ns) take_edge(1, now);
            if (now >= middle_ns) take_edge(2, now);
        end
    end

    function automatic real mean_frequency(input int n);
        if (edge_count[n] < 3) return 0.0;
        return (edge_count[n] - 1) / ((edge_last[n] - edge_first[n]) * 1.0e-9);
    endfunction

    int  file, id, points, fields;
    real settle_us, average_us, vctrl_start;
    int  window_cycles;
    int unsigned word;
    string path;

    task automatic read_job();
        fields = $fscanf(file, " %d %f %f %d %h", id, settle_us, average_us, window_cycles, word);
        if (fields != 5) return;
        fields += $fscanf(file, " %f %f %f %f %f %f %f %f %f %f %f %f %d", loop.celsius, loop.c2, loop.vr, loop.copy,
                          loop.k_up, loop.k_down, loop.c1, loop.x_mean, loop.x_dip, loop.duty_added, loop.c_int,
                          vctrl_start, points);
        if (fields != 18 || points < 2 || points > loop.RING_POINTS) begin
            $display("error: job %0d: %0d fields, %0d ring points", id, fields, points);
            $fatal(1);
        end
        loop.ring_count = points;
        for (int n = 0; n < points; n++)
            if ($fscanf(file, " %f %f %f", loop.ring_v[n], loop.ring_ln_f[n], loop.ring_duty[n]) != 3) begin
                $display("error: job %0d: ring point %0d is garbled", id, n);
                $fatal(1);
            end
    endtask

    initial begin
        real t0;
        if (!$value$plusargs("jobs=%s", path)) begin
            $display("error: no +jobs=FILE");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: can't open %s", path);
            $fatal(1);
        end
        // reset as an edge, which the counter's asynchronous resets wait for
        #1 rst_n = 1'b0;
        repeat (4) @(posedge fref);
        rst_n = 1'b1;

        forever begin
            read_job();
            if (fields != 18) break;

            // settle, then average f_PTAT
            clear_edges();
            t0 = $realtime;
            window_start_ns = t0 + settle_us * 1.0e3;
            window_stop_ns = window_start_ns + average_us * 1.0e3;
            middle_ns = (window_start_ns + window_stop_ns) / 2;
            measuring = 1;
            loop.start(vctrl_start);
            #(window_stop_ns - t0);
            measuring = 0;

            // one conversion of the counter
            if (window_cycles > 0) begin
                window = 12'(window_cycles);
                gain_word = word;
                @(negedge fref) start = 1'b1;
                @(negedge fref) start = 1'b0;
                wait (done === 1'b1);
            end
            $display("result %0d f_hz %.9e first_hz %.9e second_hz %.9e edges %0d vctrl %.6f count %0d reading %0d flags %0d valid %0d",
                     id, mean_frequency(0), mean_frequency(1), mean_frequency(2), edge_count[0], loop.vctrl,
                     window_cycles > 0 ? count : 0, window_cycles > 0 ? reading : 0, window_cycles > 0 ? flags : 0,
                     window_cycles > 0 ? valid : 0);
            loop.stop();
        end
        $display("jobs done");
        $finish;
    end

endmodule
