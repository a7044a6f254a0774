// sinc3 decimator against a direct convolution

`timescale 1ns / 1ps

module dumsd2_sinc3_tb;

    localparam int RATIO = 64;
    localparam int TAPS = 3 * RATIO - 2;
    localparam int FULL_SCALE = RATIO * RATIO * RATIO;
    localparam int CONSTANT_BITS = 16 * RATIO;
    localparam real HALF_PERIOD_NS = 1.0e9 / 64.0e3 / 2.0;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               bit_in = 1'b0;
    logic signed [19:0] data;
    logic               valid;

    dumsd2_sinc3 dut (
        .clk   (clk),
        .rst_n (rst_n),
        .bit_in(bit_in),
        .data  (data),
        .valid (valid)
    );

    always #(HALF_PERIOD_NS) clk = ~clk;

    int taps[TAPS];
    int stream[$];
    int failures = 0;

    // Convolve three boxcars of 64 ones
    task automatic make_taps();
        int pair[2 * RATIO - 1];
        int total = 0;
        foreach (pair[i]) pair[i] = 0;
        foreach (taps[i]) taps[i] = 0;
        for (int a = 0; a < RATIO; a++)
            for (int b = 0; b < RATIO; b++)
                pair[a + b] += 1;
        foreach (pair[i])
            for (int c = 0; c < RATIO; c++)
                taps[i + c] += pair[i];
        foreach (taps[i]) total += taps[i];
        $display("taps: %0d, sum %0d", TAPS, total);
        if (total != FULL_SCALE || taps[0] != 1 || taps[TAPS - 1] != 1)
            $fatal(1, "sinc3 taps are wrong: sum %0d, ends %0d and %0d", total, taps[0], taps[TAPS - 1]);
    endtask

    // Read one 0 or 1 a line
    task automatic read_bits(input string path);
        int file, value, count;
        string line;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open bitstream %s", path);
        while ($fgets(line, file)) begin
            if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
            if (line.len() > 0 && line[line.len() - 1] == "\r") line = line.substr(0, line.len() - 2);
            if (line == "1") stream.push_back(1);
            else if (line == "0") stream.push_back(-1);
            else if (line.len() == 0) continue;
            else $fatal(1, "line %0d of %s is '%s', not 0 or 1", stream.size() + 1, path, line);
        end
        $fclose(file);
        if (stream.size() < TAPS) $fatal(1, "%s holds %0d bits, fewer than %0d", path, stream.size(), TAPS);
    endtask

    function automatic int expected_word(int last);
        int sum = 0;
        for (int j = 0; j < TAPS && j <= last; j++) sum += taps[j] * stream[last - j];
        return sum;
    endfunction

    // Reset, feed the stream and compare every word
    task automatic run_stream(input string name, input int steady);
        int words = 0, wrong_words = 0, wrong_strobes = 0;
        int expected;
        bit strobe;

        @(negedge clk) rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        for (int n = 0; n < stream.size(); n++) begin
            bit_in = (stream[n] > 0);
            @(negedge clk);
            strobe = (n % RATIO == RATIO - 1);
            if (valid !== strobe) begin
                wrong_strobes++;
                if (wrong_strobes <= 5) $display("  %s bit %0d: valid %b, expected %b", name, n, valid, strobe);
            end
            if (strobe) begin
                words++;
                expected = expected_word(n);
                if (steady != 0 && n >= TAPS - 1 && expected != steady)
                    $fatal(1, "reference gives %0d at bit %0d of %s, not %0d", expected, n, name, steady);
                if (data !== 20'(expected)) begin
                    wrong_words++;
                    if (wrong_words <= 5)
                        $display("  %s word %0d: data %0d, expected %0d", name, words - 1, data, expected);
                end
            end
        end

        $display("stream %s: %0d bits, %0d words, %0d failing, %0d misplaced strobes",
                 name, stream.size(), words, wrong_words, wrong_strobes);
        failures += wrong_words + wrong_strobes;
    endtask

    initial begin
        string path;

        make_taps();
        if (!$value$plusargs("bits=%s", path)) $fatal(1, "no bitstream given (+bits=FILE)");

        // Run the model's bitstream
        read_bits(path);
        run_stream("model", 0);

        // Run the constant streams
        stream.delete();
        repeat (CONSTANT_BITS) stream.push_back(1);
        run_stream("ones", FULL_SCALE);

        stream.delete();
        repeat (CONSTANT_BITS) stream.push_back(-1);
        run_stream("zeros", -FULL_SCALE);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
