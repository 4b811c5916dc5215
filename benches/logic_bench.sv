// Self-checking bench of clofold_ctrl driving the clofold model: reset, trim, test code, frames,
// power-down.
`timescale 1ns / 1ps

module logic_bench;
    localparam real CLK_HALF = 5.208;      // 96 MHz
    localparam real SCK_HALF = 41.667;     // 12 MHz, CLK96 / 8
    localparam real VREF = 0.3;
    localparam real WINDOW = 2000.0;       // ns of settled output a reading
    localparam real TOLERANCE = 1e-4;      // 0.01 %

    logic       clk96 = 1'b0;
    logic       rst_n = 1'b0;
    logic       sck = 1'b0;
    logic       sdi = 1'b0;
    logic       cs_n = 1'b1;
    logic [7:0] code = 8'd0;
    logic [7:0] code_next = 8'd0;
    logic [7:0] d;
    logic [4:0] trim;
    logic       pd;
    logic       macro_rst_n;
    logic       strobe = 1'b0;
    real        ioutp, ioutn;

    clofold_ctrl ctrl (.clk96, .rst_n, .sck, .sdi, .cs_n, .code, .d, .trim, .pd, .macro_rst_n);
    clofold dac (.clk96, .rst_n(macro_rst_n), .pd, .d, .trim, .vref(VREF), .strobe, .ioutp, .ioutn);

    always #(CLK_HALF) clk96 = ~clk96;

    // the synthesizer launches its code on the falling edge
    always @(negedge clk96) code <= code_next;

    // the model's own parameters
    real trim_step, trim_reset, full_scale_per_volt;
    real weight[4][8];

    task automatic read_parameters();
        string path, line, name, text;
        int file, seen;
        real value;
        if (!$value$plusargs("clofold_params=%s", path)) $fatal(1, "logic_bench: no +clofold_params=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "logic_bench: cannot open %s", path);
        seen = 0;
        while ($fgets(line, file) > 0) begin
            if ($sscanf(line, "%s", name) != 1 || name[0] == "#") continue;
            if ($sscanf(line, "%s %s", name, text) != 2) $fatal(1, "logic_bench: %s: unreadable line '%s'", path, line);
            if (name != "trim_step" && name != "trim_reset" && name != "full_scale_per_volt"
                && name.substr(0, 6) != "weight_") continue;
            if ($sscanf(text, "%f", value) != 1) $fatal(1, "logic_bench: %s is not a number", name);
            if (name == "trim_step") begin trim_step = value; seen++; end
            if (name == "trim_reset") begin trim_reset = value; seen++; end
            if (name == "full_scale_per_volt") begin full_scale_per_volt = value; seen++; end
            for (int p = 0; p < 4; p++)
                for (int b = 0; b < 8; b++)
                    if (name == $sformatf("weight_%0d_%0d", p, b)) begin weight[p][b] = value; seen++; end
        end
        $fclose(file);
        if (seen != 3 + 32) $fatal(1, "logic_bench: %s: %0d of 35 parameters found", path, seen);
    endtask

    int checks = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    // one frame of n bits, MSB first, SDI set while SCK is low; returns as CS_N rises
    task automatic shift_frame(input logic [15:0] word, input int n);
        cs_n = 1'b0;
        #(SCK_HALF);
        for (int i = n - 1; i >= 0; i--) begin
            sdi = word[i];
            #(SCK_HALF);
            sck = 1'b1;
            #(SCK_HALF);
            sck = 1'b0;
        end
        #(SCK_HALF);
        cs_n = 1'b1;
    endtask

    task automatic send_frame(input logic [15:0] word, input int n);
        shift_frame(word, n);
        #(4 * SCK_HALF);
    endtask

    // a 15-bit frame {pd, test_enable, trim, test_code}
    function automatic logic [15:0] frame(input bit power_down, input bit enable, input logic [4:0] word,
                                          input logic [7:0] test);
        return {1'b0, power_down, enable, word, test};
    endfunction

    // CLK96 edge by edge, one letter an edge read 1 ns after it: R running (RST_N high, PD low, D the
    // code), W waiting (RST_N low, PD low, D the code), P powered down (RST_N low, PD high, D 0),
    // ? anything else; the code changes every edge and is odd, so D = 0 is never the code. Counts
    // the edges whose trim is not the word given, from the first that is not R on.
    task automatic trace_edges(input int n, input logic [4:0] word, output string letters, output int trim_errors);
        bit started = 0;
        letters = "";
        trim_errors = 0;
        for (int i = 0; i < n; i++) begin
            code_next = 8'(58 * i + 77);
            @(posedge clk96);
            #(1.0);
            if (macro_rst_n && !pd && d == code) letters = {letters, "R"};
            else if (!macro_rst_n && !pd && d == code) letters = {letters, "W"};
            else if (!macro_rst_n && pd && d == 8'd0) letters = {letters, "P"};
            else letters = {letters, "?"};
            if (letters[i] != "R") started = 1;
            if (started && trim != word) trim_errors++;
        end
    endtask

    // a trace is `from` for 1 to 8 edges, then exactly two W, then `to` to its end
    function automatic bit sequence_ok(input string letters, input byte from, input byte to);
        int first;
        first = 0;
        while (first < letters.len() && letters[first] == from) first++;
        if (first < 1 || first > 8 || first + 2 >= letters.len()) return 0;
        if (letters[first] != "W" || letters[first + 1] != "W") return 0;
        for (int i = first + 2; i < letters.len(); i++)
            if (letters[i] != to) return 0;
        return 1;
    endfunction

    // mean outputs over a window of settled output
    task automatic read_outputs(output real p, output real n);
        #(500.0);
        strobe = 1'b1;
        #(1.0);
        strobe = 1'b0;
        #(WINDOW - 1.0);
        strobe = 1'b1;
        #(1.0);
        strobe = 1'b0;
        p = ioutp;
        n = ioutn;
        $display("reading at %.0f ns: d %0d, trim %0d, pd %0d, ioutp %.6e A, ioutn %.6e A", $realtime, d, trim, pd, p, n);
    endtask

    function automatic real trim_factor(input real word);
        return 1.0 + trim_step * (word - trim_reset);
    endfunction

    // differential output expected at a settled code, from the model's own weights
    function automatic real expected_difference(input logic [7:0] value, input real scale);
        real share = 0.0;
        for (int p = 0; p < 4; p++)
            for (int b = 0; b < 8; b++)
                if (value[b]) share += weight[p][b];
        return scale * (2.0 * share - 1.0);
    endfunction

    function automatic bit near(input real value, input real target, input real scale);
        return (value - target) <= TOLERANCE * scale && (target - value) <= TOLERANCE * scale;
    endfunction

    real p, n, fs16, fs, expected;
    logic [15:0] long;
    string letters;
    int trim_errors;

    initial begin
        read_parameters();

        // reset: D follows the code, TRIM at its reset word
        #(3.0);
        for (int i = 0; i < 4; i++) begin
            code_next = 8'(37 * i + 11);
            @(posedge clk96);
            #(1.0);
            check(d == code, $sformatf("reset: d %0d, code %0d", d, code));
        end
        check(trim == 5'd16, $sformatf("reset: trim %0d, expected 16", trim));
        check(macro_rst_n == 1'b0, "reset: macro_rst_n high while RST_N is low");
        check(pd == 1'b0, "reset: pd high in reset");

        // synchronised release: the logic's reset on the second CLK96 rising edge, the macro's two
        // edges later, as at a power-down exit
        @(negedge clk96);
        rst_n = 1'b1;
        for (int k = 1; k <= 3; k++) begin
            @(posedge clk96);
            #(1.0);
            check(macro_rst_n == 1'b0, $sformatf("release: macro_rst_n high on edge %0d", k));
        end
        @(posedge clk96);
        #(1.0);
        check(macro_rst_n == 1'b1, "release: macro_rst_n low after the fourth edge");
        check(pd == 1'b0, "release: pd high after the release");

        // asynchronous assert, then release again
        #(2.0);
        rst_n = 1'b0;
        #(0.5);
        check(macro_rst_n == 1'b0, "assert: macro_rst_n still high without a clock edge");
        @(negedge clk96);
        rst_n = 1'b1;
        repeat (3) @(posedge clk96);
        #(1.0);
        check(macro_rst_n == 1'b0, "release: macro_rst_n high after the third edge, second reset");
        @(posedge clk96);
        #(1.0);
        check(macro_rst_n == 1'b1, "release: macro_rst_n low after the fourth edge, second reset");
        check(trim == 5'd16, $sformatf("reset: trim %0d after the second reset, expected 16", trim));

        // full scale at the reset word
        code_next = 8'd255;
        read_outputs(p, n);
        fs16 = p + n;
        expected = full_scale_per_volt * VREF * trim_factor(16.0);
        check(near(fs16, expected, expected),
              $sformatf("full scale at word 16: %.6e A, expected %.6e A", fs16, expected));

        // trim words: full scale moves by whole trim steps
        for (int k = 0; k < 2; k++) begin
            logic [4:0] word;
            word = (k == 0) ? 5'd24 : 5'd9;
            send_frame(frame(1'b0, 1'b0, word, 8'd0), 15);
            check(trim == word, $sformatf("trim: %0d after a frame of %0d", trim, word));
            check(d == code, $sformatf("trim: d %0d, code %0d with the test code off", d, code));
            read_outputs(p, n);
            fs = p + n;
            expected = fs16 * trim_factor(real'(word)) / trim_factor(16.0);
            check(near(fs, expected, expected),
                  $sformatf("full scale at word %0d: %.6e A, expected %.6e A (%0d steps of %.4f)",
                            word, fs, expected, int'(word) - 16, trim_step));
        end

        // frames of 14 and 16 bits are ignored, the power-down bit too
        long = frame(1'b1, 1'b1, 5'd3, 8'd77);
        send_frame(long >> 1, 14);
        check(trim == 5'd9, $sformatf("14-bit frame: trim %0d, expected 9", trim));
        check(d == code, $sformatf("14-bit frame: d %0d, code %0d", d, code));
        check(pd == 1'b0 && macro_rst_n == 1'b1, "14-bit frame: pd or macro_rst_n moved");
        send_frame({long[14:0], 1'b1}, 16);
        check(trim == 5'd9, $sformatf("16-bit frame: trim %0d, expected 9", trim));
        check(d == code, $sformatf("16-bit frame: d %0d, code %0d", d, code));
        check(pd == 1'b0 && macro_rst_n == 1'b1, "16-bit frame: pd or macro_rst_n moved");

        // test code and its enable: D holds the test code whatever the code
        for (int k = 0; k < 2; k++) begin
            logic [7:0] test;
            test = (k == 0) ? 8'd165 : 8'd90;
            send_frame(frame(1'b0, 1'b1, 5'd16, test), 15);
            check(trim == 5'd16, $sformatf("test code: trim %0d, expected 16", trim));
            for (int i = 0; i < 3; i++) begin
                code_next = 8'(113 * i + 7);
                @(posedge clk96);
                #(1.0);
                check(d == test, $sformatf("test code: d %0d, expected %0d", d, test));
            end
            read_outputs(p, n);
            expected = expected_difference(test, p + n);
            check(near(p - n, expected, p + n),
                  $sformatf("test code %0d: ioutp - ioutn %.6e A, expected %.6e A", test, p - n, expected));
            check(near(p + n, fs16, fs16),
                  $sformatf("test code %0d: full scale %.6e A, expected %.6e A", test, p + n, fs16));
        end

        // test code off: D follows the code again
        send_frame(frame(1'b0, 1'b0, 5'd16, 8'd90), 15);
        for (int i = 0; i < 3; i++) begin
            code_next = 8'(59 * i + 200);
            @(posedge clk96);
            #(1.0);
            check(d == code, $sformatf("test code off: d %0d, code %0d", d, code));
        end
        code_next = 8'd0;
        read_outputs(p, n);
        expected = expected_difference(8'd0, p + n);
        check(near(p - n, expected, p + n),
              $sformatf("code 0: ioutp - ioutn %.6e A, expected %.6e A", p - n, expected));

        // power-down entry, edge by edge: RST_N low, two edges, then PD high and D at 0; the trim
        // word 9 written before it holds, and the test code stays off
        send_frame(frame(1'b0, 1'b0, 5'd9, 8'd0), 15);
        code_next = 8'd255;
        read_outputs(p, n);
        fs = p + n;
        shift_frame(frame(1'b1, 1'b0, 5'd9, 8'd0), 15);
        trace_edges(16, 5'd9, letters, trim_errors);
        $display("power-down entry from CS_N rising: %s", letters);
        check(sequence_ok(letters, "R", "P"), $sformatf("entry: edges %s, expected R.. WW P..", letters));
        check(trim_errors == 0, $sformatf("entry: trim not 9 on %0d edges", trim_errors));

        // outputs zero in power-down, D at 0 whatever the code
        read_outputs(p, n);
        check(p == 0.0 && n == 0.0, $sformatf("power-down: ioutp %.6e A, ioutn %.6e A, expected 0", p, n));
        check(d == 8'd0 && code != 8'd0, $sformatf("power-down: d %0d with code %0d, expected 0", d, code));
        check(trim == 5'd9, $sformatf("power-down: trim %0d, expected 9", trim));

        // a frame during power-down lands: trim 24 and the test code on, PD and RST_N stay
        send_frame(frame(1'b1, 1'b1, 5'd24, 8'd165), 15);
        check(trim == 5'd24, $sformatf("frame in power-down: trim %0d, expected 24", trim));
        check(pd == 1'b1 && macro_rst_n == 1'b0, "frame in power-down: pd low or macro_rst_n high");
        check(d == 8'd0, $sformatf("frame in power-down: d %0d, expected 0", d));
        read_outputs(p, n);
        check(p == 0.0 && n == 0.0, $sformatf("frame in power-down: ioutp %.6e A, ioutn %.6e A, expected 0", p, n));

        // exit, edge by edge: PD low, two edges, then RST_N high; D follows the code again
        send_frame(frame(1'b1, 1'b0, 5'd24, 8'd0), 15);
        shift_frame(frame(1'b0, 1'b0, 5'd24, 8'd0), 15);
        trace_edges(16, 5'd24, letters, trim_errors);
        $display("power-down exit from CS_N rising: %s", letters);
        check(sequence_ok(letters, "P", "R"), $sformatf("exit: edges %s, expected P.. WW R..", letters));
        check(trim_errors == 0, $sformatf("exit: trim not 24 on %0d edges", trim_errors));

        // awake: full scale at word 24 and code 255 on the model, as before the power-down
        code_next = 8'd255;
        read_outputs(p, n);
        expected = fs16 * trim_factor(24.0) / trim_factor(16.0);
        check(near(p + n, expected, expected),
              $sformatf("after power-down: full scale %.6e A, expected %.6e A at word 24", p + n, expected));
        expected = expected_difference(8'd255, p + n);
        check(near(p - n, expected, p + n),
              $sformatf("after power-down: ioutp - ioutn %.6e A, expected %.6e A", p - n, expected));

        // back to word 9: the full scale read before the power-down returns
        send_frame(frame(1'b0, 1'b0, 5'd9, 8'd0), 15);
        read_outputs(p, n);
        check(near(p + n, fs, fs),
              $sformatf("word 9 after power-down: full scale %.6e A, before %.6e A", p + n, fs));

        // the pad reset ends a power-down: PD low at once, the register at its reset words
        send_frame(frame(1'b1, 1'b0, 5'd9, 8'd0), 15);
        check(pd == 1'b1, "second power-down: pd low");
        #(2.0);
        rst_n = 1'b0;
        #(0.5);
        check(pd == 1'b0 && macro_rst_n == 1'b0, "pad reset in power-down: pd high or macro_rst_n high");
        @(negedge clk96);
        rst_n = 1'b1;
        repeat (4) @(posedge clk96);
        #(1.0);
        check(macro_rst_n == 1'b1 && pd == 1'b0, "pad reset in power-down: not running after the release");
        check(trim == 5'd16, $sformatf("pad reset in power-down: trim %0d, expected 16", trim));
        repeat (8) @(posedge clk96);
        #(1.0);
        check(pd == 1'b0 && macro_rst_n == 1'b1, "pad reset in power-down: power-down again after the release");

        $display("logic bench: %0d checks, %0d failed", checks, failed);
        $finish;
    end
endmodule
