// Self-checking bench of clofold_ctrl driving the clofold model: reset, trim, test code, frames.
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
    logic       rst_n_sync;
    logic       strobe = 1'b0;
    real        ioutp, ioutn;

    clofold_ctrl ctrl (.clk96, .rst_n, .sck, .sdi, .cs_n, .code, .d, .trim, .rst_n_sync);
    clofold dac (.clk96, .rst_n(rst_n_sync), .d, .trim, .vref(VREF), .strobe, .ioutp, .ioutn);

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

    // one frame of n bits, MSB first, SDI set while SCK is low
    task automatic send_frame(input logic [15:0] word, input int n);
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
        #(4 * SCK_HALF);
    endtask

    function automatic logic [15:0] frame(input bit enable, input logic [4:0] word, input logic [7:0] test);
        return {2'b00, enable, word, test};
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
        $display("reading at %.0f ns: d %0d, trim %0d, ioutp %.6e A, ioutn %.6e A", $realtime, d, trim, p, n);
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
        check(rst_n_sync == 1'b0, "reset: rst_n_sync high while RST_N is low");

        // synchronised release: high on the second CLK96 rising edge
        @(negedge clk96);
        rst_n = 1'b1;
        @(posedge clk96);
        #(1.0);
        check(rst_n_sync == 1'b0, "release: rst_n_sync high on the first edge");
        @(posedge clk96);
        #(1.0);
        check(rst_n_sync == 1'b1, "release: rst_n_sync low after the second edge");

        // asynchronous assert, then release again
        #(2.0);
        rst_n = 1'b0;
        #(0.5);
        check(rst_n_sync == 1'b0, "assert: rst_n_sync still high without a clock edge");
        @(negedge clk96);
        rst_n = 1'b1;
        repeat (2) @(posedge clk96);
        #(1.0);
        check(rst_n_sync == 1'b1, "release: rst_n_sync low after the second edge, second reset");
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
            send_frame(frame(1'b0, word, 8'd0), 14);
            check(trim == word, $sformatf("trim: %0d after a frame of %0d", trim, word));
            check(d == code, $sformatf("trim: d %0d, code %0d with the test code off", d, code));
            read_outputs(p, n);
            fs = p + n;
            expected = fs16 * trim_factor(real'(word)) / trim_factor(16.0);
            check(near(fs, expected, expected),
                  $sformatf("full scale at word %0d: %.6e A, expected %.6e A (%0d steps of %.4f)",
                            word, fs, expected, int'(word) - 16, trim_step));
        end

        // frames of 13 and 15 bits are ignored
        long = frame(1'b1, 5'd3, 8'd77);
        send_frame(long >> 1, 13);
        check(trim == 5'd9, $sformatf("13-bit frame: trim %0d, expected 9", trim));
        check(d == code, $sformatf("13-bit frame: d %0d, code %0d", d, code));
        send_frame({long[14:0], 1'b1}, 15);
        check(trim == 5'd9, $sformatf("15-bit frame: trim %0d, expected 9", trim));
        check(d == code, $sformatf("15-bit frame: d %0d, code %0d", d, code));

        // test code and its enable: D holds the test code whatever the code
        for (int k = 0; k < 2; k++) begin
            logic [7:0] test;
            test = (k == 0) ? 8'd165 : 8'd90;
            send_frame(frame(1'b1, 5'd16, test), 14);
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
        send_frame(frame(1'b0, 5'd16, 8'd90), 14);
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

        $display("logic bench: %0d checks, %0d failed", checks, failed);
        $finish;
    end
endmodule
