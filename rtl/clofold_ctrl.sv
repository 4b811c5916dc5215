// clofold_ctrl: the control logic beside the clofold macro, all on CLK96. It releases RST_N
// through two flops, takes a 14-bit frame {test_enable, trim, test_code} over SCK, SDI and CS_N,
// each sampled at CLK96, into its holding register, and puts the test code or the synthesizer's
// code on the macro's D inputs.
module clofold_ctrl (
    input  logic       clk96,
    input  logic       rst_n,
    input  logic       sck,
    input  logic       sdi,
    input  logic       cs_n,
    input  logic [7:0] code,
    output logic [7:0] d,
    output logic [4:0] trim,
    output logic       rst_n_sync
);
    localparam int FRAME = 14;
    localparam logic [4:0] TRIM_RESET = 5'd16;  // bias mid word

    // reset: asynchronous assert, synchronous release
    logic rst_meta;
    always_ff @(posedge clk96 or negedge rst_n)
        if (!rst_n) {rst_n_sync, rst_meta} <= 2'b00;
        else        {rst_n_sync, rst_meta} <= {rst_meta, 1'b1};

    // serial inputs: two-flop synchronisers, one more stage for the edges
    logic [1:0] sck_s, sdi_s, cs_s;
    logic       sck_q, cs_q;
    always_ff @(posedge clk96 or negedge rst_n_sync)
        if (!rst_n_sync) begin
            sck_s <= 2'b00;
            sdi_s <= 2'b00;
            cs_s  <= 2'b11;
            sck_q <= 1'b0;
            cs_q  <= 1'b1;
        end else begin
            sck_s <= {sck_s[0], sck};
            sdi_s <= {sdi_s[0], sdi};
            cs_s  <= {cs_s[0], cs_n};
            sck_q <= sck_s[1];
            cs_q  <= cs_s[1];
        end

    wire selected = !cs_s[1];
    wire sck_rise = sck_s[1] && !sck_q;
    wire cs_rise  = cs_s[1] && !cs_q;

    // frame: shift MSB first, count saturates above FRAME
    logic [FRAME-1:0] shift;
    logic [3:0]       count;
    always_ff @(posedge clk96 or negedge rst_n_sync)
        if (!rst_n_sync) begin
            shift <= '0;
            count <= '0;
        end else if (!selected) begin
            count <= '0;
        end else if (sck_rise) begin
            shift <= {shift[FRAME-2:0], sdi_s[1]};
            if (count != 4'd15) count <= count + 4'd1;
        end

    // holding register: loaded on CS_N rising after exactly FRAME bits
    logic       test_enable;
    logic [7:0] test_code;
    always_ff @(posedge clk96 or negedge rst_n_sync)
        if (!rst_n_sync) begin
            test_enable <= 1'b0;
            trim        <= TRIM_RESET;
            test_code   <= 8'd0;
        end else if (cs_rise && count == 4'(FRAME)) begin
            {test_enable, trim, test_code} <= shift;
        end

    // combinational: the code is launched half a cycle ahead of PH0
    assign d = test_enable ? test_code : code;
endmodule
