module jt_window_counter #(
    parameter int ARM_CYCLES = 16,
    parameter int TIMEOUT_CYCLES = 32
) (
    input  logic        fref,
    input  logic        fptat,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] window,
    input  logic [31:0] gain_word,
    output logic        done,
    output logic        valid,
    output logic [2:0]  flags,
    output logic [12:0] count,
    output logic [15:0] reading
);

    localparam int FLAG_TIMEOUT = 0;
    localparam int FLAG_WINDOW = 1;
    localparam int FLAG_RANGE = 2;

    typedef enum logic [2:0] {IDLE, ARM, GATE, WAIT, MULTIPLY, FINISHED} state_t;

    state_t      state;
    logic [11:0] timer;
    logic [11:0] window_held;
    logic [31:0] gain_held;
    logic        gate;
    logic        ptat_hold;
    logic        timed_out;
    logic [12:0] count_held;
    logic [32:0] product;
    logic [1:0]  fref_reset_sync;
    logic        ack_meta, ack_sync, ack_seen;

    logic [1:0]  ptat_reset_sync;
    logic        gate_meta, gate_sync, gate_last;
    logic [12:0] ptat_count;
    logic        ack;

    // fref reset, asserted at once and released on the clock
    always_ff @(posedge fref or negedge rst_n)
        if (!rst_n) fref_reset_sync <= 2'b00;
        else fref_reset_sync <= {fref_reset_sync[0], 1'b1};

    wire fref_rst_n = fref_reset_sync[1];

    // count domain reset
    // ptat_hold clears the count domain after a time-out, because a ring that stalled inside
    // the gate would otherwise resume with its old count and an open gate.
    wire ptat_clear_n = rst_n & ~ptat_hold;

    always_ff @(posedge fptat or negedge ptat_clear_n)
        if (!ptat_clear_n) ptat_reset_sync <= 2'b00;
        else ptat_reset_sync <= {ptat_reset_sync[0], 1'b1};

    wire ptat_rst_n = ptat_reset_sync[1];

    // count domain
    always_ff @(posedge fptat or negedge ptat_rst_n)
        if (!ptat_rst_n) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
            gate_last <= 1'b0;
            ptat_count <= '0;
            ack <= 1'b0;
        end else begin
            gate_meta <= gate;
            gate_sync <= gate_meta;
            gate_last <= gate_sync;

            if (gate_sync && !gate_last) ptat_count <= 13'd1;
            else if (gate_sync && ptat_count != '1) ptat_count <= ptat_count + 13'd1;

            if (!gate_sync && gate_last) ack <= ~ack;
        end

    // acknowledgement into fref
    always_ff @(posedge fref or negedge fref_rst_n)
        if (!fref_rst_n) begin
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
        end else begin
            ack_meta <= ack;
            ack_sync <= ack_meta;
        end

    // product, rounding and saturation
    wire [32:0] product_next = {product[31:0], 1'b0} + (count_held[timer[3:0]] ? {13'd0, gain_held[19:0]} : 33'd0);
    wire [33:0] product_rounded = {1'b0, product_next} + 34'd2048;
    wire [21:0] kelvin = product_rounded[33:12];
    wire [15:0] kelvin_saturated = |kelvin[21:16] ? 16'hffff : kelvin[15:0];

    // range in counts, for f_ref at 1 MHz
    wire too_slow = {count_held, 2'b00} < {3'b000, window_held};
    wire too_fast = {count_held, 1'b0} > {2'b00, window_held};
    wire other_window = window_held != gain_held[31:20] || window_held == 12'd0;
    logic [2:0] flags_next;

    always_comb begin
        flags_next = '0;
        flags_next[FLAG_TIMEOUT] = timed_out;
        flags_next[FLAG_WINDOW] = other_window;
        flags_next[FLAG_RANGE] = too_slow | too_fast;
    end

    // fref domain
    always_ff @(posedge fref or negedge fref_rst_n)
        if (!fref_rst_n) begin
            state <= IDLE;
            timer <= '0;
            window_held <= '0;
            gain_held <= '0;
            gate <= 1'b0;
            ptat_hold <= 1'b0;
            timed_out <= 1'b0;
            count_held <= '0;
            product <= '0;
            ack_seen <= 1'b0;
            done <= 1'b0;
            valid <= 1'b0;
            flags <= '0;
            count <= '0;
            reading <= '0;
        end else begin
            if (state != WAIT) ack_seen <= ack_sync;

            case (state)
                IDLE, FINISHED:
                    if (start) begin
                        state <= ARM;
                        timer <= 12'(ARM_CYCLES - 1);
                        window_held <= window;
                        gain_held <= gain_word;
                        ptat_hold <= 1'b0;
                        timed_out <= 1'b0;
                        done <= 1'b0;
                    end

                ARM:
                    if (timer != 0) timer <= timer - 12'd1;
                    else if (window_held == 12'd0) begin
                        count_held <= '0;
                        product <= '0;
                        timer <= 12'd12;
                        state <= MULTIPLY;
                    end else begin
                        gate <= 1'b1;
                        timer <= window_held - 12'd1;
                        state <= GATE;
                    end

                GATE:
                    if (timer != 0) timer <= timer - 12'd1;
                    else begin
                        gate <= 1'b0;
                        timer <= 12'(TIMEOUT_CYCLES - 1);
                        state <= WAIT;
                    end

                WAIT:
                    if (ack_sync != ack_seen) begin
                        ack_seen <= ack_sync;
                        count_held <= ptat_count;
                        product <= '0;
                        timer <= 12'd12;
                        state <= MULTIPLY;
                    end else if (timer == 0) begin
                        timed_out <= 1'b1;
                        ptat_hold <= 1'b1;
                        count_held <= '0;
                        product <= '0;
                        timer <= 12'd12;
                        state <= MULTIPLY;
                    end else timer <= timer - 12'd1;

                MULTIPLY:
                    if (timer != 0) begin
                        product <= product_next;
                        timer <= timer - 12'd1;
                    end else begin
                        count <= count_held;
                        reading <= kelvin_saturated;
                        flags <= flags_next;
                        valid <= flags_next == 3'b000;
                        done <= 1'b1;
                        state <= FINISHED;
                    end

                default: state <= IDLE;
            endcase
        end

endmodule
