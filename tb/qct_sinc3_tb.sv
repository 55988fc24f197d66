`timescale 1ns / 1ps

module qct_sinc3_tb;

    localparam real PERIOD    = 25.0;
    localparam int  SEGMENTS  = 9;
    localparam int  MAX_BITS  = 8192;
    localparam int  MAX_TAPS  = 3 * 256 - 2;
    localparam int  MAX_EDGES = 100000;
    localparam int  SHOWN     = 10;
    localparam int  SINE = 0, DC = 1, FULL_SCALE = 2;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic        [2:0]  ratio = 3'd0;
    real                din = 0.0;
    logic               q;
    logic               forced = 1'b0;
    logic               forced_bit = 1'b1;
    logic               bit_in;
    logic signed [25:0] data_out;
    logic               valid;

    qct_model modulator (.clk(clk), .din(din), .q(q));

    assign bit_in = forced ? forced_bit : q;

    qct_sinc3 dut (
        .clk(clk), .rst_n(rst_n), .bit_in(bit_in), .ratio(ratio),
        .data_out(data_out), .valid(valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // segment plan
    int  code, kind, words, tail, reset_clocks;
    real amplitude, frequency;

    function automatic int ratio_of(input logic [2:0] c);
        case (c)
            3'd0: return 16;
            3'd1: return 32;
            3'd2: return 64;
            3'd3: return 128;
            default: return 256;
        endcase
    endfunction

    // tails of M - 4, M - 3 and M - 2 clocks put the next reset on the
    // capture, comb 2 and output edges of a word in flight
    task automatic plan(input int s);
        reset_clocks = 1;
        case (s)
            0: begin code = 0; kind = SINE; amplitude = 0.5;  frequency = 87890.625; words = 256; tail = 13; reset_clocks = 4; end
            1: begin code = 1; kind = SINE; amplitude = 0.5;  frequency = 156250.0;  words = 128; tail = 32 - 2; reset_clocks = 2; end
            2: begin code = 2; kind = SINE; amplitude = 0.5;  frequency = 87890.625; words = 64;  tail = 64 - 3; end
            3: begin code = 3; kind = DC;   amplitude = 0.4;  frequency = 0.0;       words = 32;  tail = 128 - 4; reset_clocks = 3; end
            4: begin code = 4; kind = SINE; amplitude = 0.5;  frequency = 39062.5;   words = 24;  tail = 0; end
            5: begin code = 5; kind = DC;   amplitude = -0.4; frequency = 0.0;       words = 24;  tail = 77; reset_clocks = 2; end
            6: begin code = 6; kind = SINE; amplitude = 0.7;  frequency = 19531.25;  words = 24;  tail = 200; end
            7: begin code = 7; kind = SINE; amplitude = 0.5;  frequency = 29296.875; words = 24;  tail = 1; end
            default: begin code = 4; kind = FULL_SCALE; amplitude = 0.0; frequency = 0.0; words = 20; tail = 0; end
        endcase
    endtask

    // input to the model, updated on both clock edges
    always @(clk)
        din = (kind == SINE) ? amplitude * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1.0e-9)
                             : amplitude;

    // reference: the sinc-cubed taps and the bits since reset
    int taps [0:MAX_TAPS - 1];
    int bits [0:MAX_BITS - 1];
    int taps_ratio = 0;

    task automatic make_taps(input int m);
        int pair [0:2 * 256 - 2];
        int total;
        for (int i = 0; i < 2 * m - 1; i++) pair[i] = 0;
        for (int i = 0; i < 3 * m - 2; i++) taps[i] = 0;
        for (int a = 0; a < m; a++)
            for (int b = 0; b < m; b++)
                pair[a + b] += 1;
        for (int a = 0; a < 2 * m - 1; a++)
            for (int b = 0; b < m; b++)
                taps[a + b] += pair[a];
        total = 0;
        for (int i = 0; i < 3 * m - 2; i++) total += taps[i];
        if (total != m * m * m)
            $fatal(1, "taps of M %0d sum to %0d", m, total);
        taps_ratio = m;
    endtask

    function automatic int reference(input int k, input int m);
        int total = 0;
        for (int j = 0; j < 3 * m - 2; j++)
            if (k * m - 1 - j >= 0)
                total += taps[j] * bits[k * m - 1 - j];
        return total;
    endfunction

    // checker state: stream of the last reset
    int  edges = 0;
    int  next_edge = 0;
    int  last_edge = -1;
    int  stream_ratio = 16;
    int  stream_segment = 0;
    int  driver_segment = 0;
    int  resets = 0;
    int  unknown_outputs = 0;
    int  shown = 0;
    logic signed [25:0] held;
    logic signed [25:0] expected;
    bit  have_held = 0;
    int  checked [SEGMENTS];
    int  wrong   [SEGMENTS];
    int  missing [SEGMENTS];
    int  extra   [SEGMENTS];
    int  unheld  [SEGMENTS];

    initial
        for (int s = 0; s < SEGMENTS; s++) begin
            checked[s] = 0; wrong[s] = 0; missing[s] = 0; extra[s] = 0; unheld[s] = 0;
        end

    task automatic show(input string what);
        if (shown < SHOWN)
            $display("mismatch: %s, segment %0d, M %0d, edge %0d: data_out %0d valid %b, expected %0d",
                     what, stream_segment, stream_ratio, last_edge, data_out, valid, expected);
        shown++;
    endtask

    // full-scale words of the forced bits: the reference's own known answer
    task automatic known_answer(input int k, input int m, input int value);
        if (k == 1 && value != m * (m + 1) * (m + 2) / 6)
            $fatal(1, "reference word 1 at full scale is %0d", value);
        if (k >= 3 && k <= 10 && value != m * m * m)
            $fatal(1, "reference word %0d at +full scale is %0d", k, value);
        if (k >= 13 && value != -m * m * m)
            $fatal(1, "reference word %0d at -full scale is %0d", k, value);
    endtask

    // outputs as registered at the previous edge
    task automatic check;
        int k, s;
        s = stream_segment;
        if (last_edge >= stream_ratio + 4 && (last_edge - 4) % stream_ratio == 0) begin
            k = (last_edge - 4) / stream_ratio;
            expected = reference(k, stream_ratio);
            if (s == SEGMENTS - 1)
                known_answer(k, stream_ratio, expected);
            checked[s]++;
            if (valid !== 1'b1) begin
                missing[s]++;
                show("missing word");
            end else if (data_out !== expected) begin
                wrong[s]++;
                show("wrong word");
            end
            if (valid === 1'b1) begin
                held = data_out;
                have_held = 1;
            end
        end else begin
            if (valid !== 1'b0) begin
                extra[s]++;
                show("extra word");
            end
            if (!have_held) begin
                held = data_out;
                have_held = 1;
            end else if (data_out !== held) begin
                unheld[s]++;
                show("data_out not held");
                held = data_out;
            end
        end
    endtask

    always @(posedge clk) begin
        edges++;
        if (edges > MAX_EDGES)
            $fatal(1, "no end after %0d clock edges", MAX_EDGES);
        if (edges > 1) begin
            if ($isunknown(data_out) || $isunknown(valid))
                unknown_outputs++;
            check();
        end

        if (rst_n === 1'b0) begin
            stream_segment = driver_segment;
            stream_ratio = ratio_of(ratio);
            if (taps_ratio != stream_ratio)
                make_taps(stream_ratio);
            if (last_edge >= 0 || edges == 1)
                resets++;
            next_edge = 0;
            last_edge = -1;
            have_held = 0;
        end else if (rst_n === 1'b1) begin
            if ($isunknown(bit_in))
                $fatal(1, "bit_in unknown at edge %0d after reset", next_edge);
            if (next_edge >= MAX_BITS)
                $fatal(1, "more than %0d bits since reset", MAX_BITS);
            bits[next_edge] = bit_in ? 1 : -1;
            last_edge = next_edge;
            next_edge++;
        end else
            $fatal(1, "rst_n unknown");
    end

    // forced bits: +1 for the first 10 words, -1 after
    always @(negedge clk)
        forced_bit <= next_edge < 10 * stream_ratio;

    int    total_checked, total_failures;
    string stimulus;

    initial begin
        for (int s = 0; s < SEGMENTS; s++) begin
            plan(s);
            rst_n = 1'b0;
            driver_segment = s;
            ratio = code[2:0];
            forced = kind == FULL_SCALE;
            repeat (reset_clocks) @(negedge clk);
            rst_n = 1'b1;

            // the next code reaches the port two words ahead of its reset
            while (checked[s] < words) begin
                @(negedge clk);
                if (s < SEGMENTS - 1 && checked[s] == words - 2) begin
                    plan(s + 1);
                    ratio = code[2:0];
                    plan(s);
                end
            end
            repeat (tail) @(negedge clk);
        end
        @(negedge clk);

        total_checked = 0;
        total_failures = 0;
        for (int s = 0; s < SEGMENTS; s++) begin
            plan(s);
            if (kind == SINE)
                stimulus = $sformatf("sine %.2f FS %.3f kHz", amplitude, frequency / 1.0e3);
            else if (kind == DC)
                stimulus = $sformatf("dc %.2f FS", amplitude);
            else
                stimulus = "forced full scale";
            $display("ratio %0d  M %0d  %s  words %0d  wrong %0d  missing %0d  extra %0d  unheld %0d",
                     code, ratio_of(code[2:0]), stimulus,
                     checked[s], wrong[s], missing[s], extra[s], unheld[s]);
            total_checked += checked[s];
            total_failures += wrong[s] + missing[s] + extra[s] + unheld[s];
        end
        $display("reset test  resets %0d  edges checked for x or z %0d", resets, edges - 1);
        $display("failures = %0d", total_failures);
        $display("words_checked = %0d", total_checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
