// Record bench of the model: the whole-macro benches' stimulus timing, a code record from a file,
// and the mean output currents over `points` equal windows a sample, written one window a line.
//
//   +clofold_params=FILE +codes=FILE +out=FILE +first=N +length=N +points=M [+trim=W] [+vref=V]

`timescale 1ns / 1fs

module record #(
    parameter int P = 4,
    parameter int B = 8
);
    // timing of benches/codes.tcl: CLK96 edge k at 5 ns + k t96, RST_N released at edge 1.75,
    // code n launched half a cycle before edge 2 + 4 n
    localparam real T96 = 1000.0 / 96.0;
    localparam real FIRST_EDGE = 5.0;
    localparam real RELEASE_EDGE = 1.75;
    localparam int FIRST_SAMPLE_EDGE = 2;

    logic clk96 = 0;
    logic rst_n = 0;
    logic pd = 0;  // the records run the macro, never in power-down
    logic [B-1:0] d = '0;
    logic [4:0] trim = 5'd16;
    logic strobe = 0;
    real vref = 0.3;
    real ioutp, ioutn;

    clofold #(.P(P), .B(B)) dut (.*);

    int codes[$];
    int first, length, points, word, out;
    real vref_value;
    string path;

    function automatic real edge_time(real k);
        return FIRST_EDGE + k * T96;
    endfunction

    function automatic real launch(int n);
        return edge_time(FIRST_SAMPLE_EDGE + 4 * n) - 0.5 * T96;
    endfunction

    task automatic wait_until(real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    initial begin
        int file, code;
        if (!$value$plusargs("codes=%s", path)) $fatal(1, "record: no +codes=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "record: cannot open %s", path);
        while ($fscanf(file, "%d\n", code) == 1) begin
            if (code < 0 || code >= (1 << B)) $fatal(1, "record: code %0d out of range", code);
            codes.push_back(code);
        end
        $fclose(file);
        if (!$value$plusargs("first=%d", first)) $fatal(1, "record: no +first=N");
        if (!$value$plusargs("length=%d", length)) $fatal(1, "record: no +length=N");
        if (!$value$plusargs("points=%d", points)) $fatal(1, "record: no +points=M");
        if (first + length >= codes.size()) $fatal(1, "record: %0d codes, need %0d", codes.size(), first + length + 1);
        if ($value$plusargs("trim=%d", word)) trim = word[4:0];
        if ($value$plusargs("vref=%f", vref_value)) vref = vref_value;
        if (!$value$plusargs("out=%s", path)) $fatal(1, "record: no +out=FILE");
        out = $fopen(path, "w");
        if (out == 0) $fatal(1, "record: cannot open %s", path);
        d = codes[0][B-1:0];
    end

    // CLK96, 50 % duty, and RST_N
    initial begin
        for (int k = 0; ; k++) begin
            wait_until(edge_time(k));
            clk96 = 1;
            wait_until(edge_time(k + 0.5));
            clk96 = 0;
        end
    end

    initial begin
        wait_until(edge_time(RELEASE_EDGE));
        rst_n = 1;
    end

    // codes
    initial begin
        #0;
        for (int n = 1; n < codes.size(); n++) begin
            wait_until(launch(n));
            d = codes[n][B-1:0];
        end
    end

    // strobes: one at the record's start, then the end of every window
    initial begin
        real start, window;
        #0;
        start = launch(first);
        window = (launch(first + 1) - launch(first)) / points;
        wait_until(start);
        strobe = 1;
        #0.001 strobe = 0;
        for (int i = 1; i <= length * points; i++) begin
            wait_until(start + i * window);
            strobe = 1;
            #0.001;
            $fwrite(out, "%.10e %.10e\n", ioutp, ioutn);
            strobe = 0;
        end
        $fclose(out);
        $finish;
    end

endmodule
