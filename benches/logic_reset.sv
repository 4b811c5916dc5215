// Reset test of clofold_ctrl alone: serial inputs unknown in reset, every output bit known.
`timescale 1ns / 1ps

module logic_reset;
    logic       clk96 = 1'b0;
    logic       rst_n = 1'bx;
    logic       sck = 1'bx;
    logic       sdi = 1'bx;
    logic       cs_n = 1'bx;
    logic [7:0] code = 8'bx;
    wire  [7:0] d;
    wire  [4:0] trim;
    wire        pd;
    wire        macro_rst_n;

    clofold_ctrl ctrl (.clk96, .rst_n, .sck, .sdi, .cs_n, .code, .d, .trim, .pd, .macro_rst_n);

    always #5.208 clk96 = ~clk96;

    wire [14:0] outputs = {d, trim, pd, macro_rst_n};
    logic [14:0] unknown = '0;
    int checks = 0;

    task automatic look(input string when);
        checks++;
        for (int i = 0; i < 15; i++)
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("UNKNOWN output bit %0d (d, trim, pd, macro_rst_n from 14 down) %s", i, when);
            end
    endtask

    initial begin
        // RST_N low from power-up, the code driven, the serial pins unknown
        #1.0;
        rst_n = 1'b0;
        code = 8'h5a;
        #1.0;
        look("at reset assert");
        repeat (4) begin
            @(negedge clk96);
            look("in reset");
        end

        // pins idle at the release
        sck = 1'b0;
        sdi = 1'b0;
        cs_n = 1'b1;
        @(negedge clk96);
        rst_n = 1'b1;
        repeat (4) begin
            @(posedge clk96);
            #1.0;
            look("in the release");
        end
        repeat (6) begin
            @(negedge clk96);
            code = code + 8'd37;
            #1.0;
            look("after the release");
        end
        $display("reset test: %0d checks, %0d unknown output bits", checks, $countones(unknown));
        $finish;
    end
endmodule
