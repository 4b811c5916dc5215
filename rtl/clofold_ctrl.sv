// clofold_ctrl: the control logic beside the clofold macro, all on CLK96. It releases its own reset
// through two flops, takes a 15-bit frame {pd, test_enable, trim, test_code} over SCK, SDI and CS_N,
// each sampled at CLK96, into its holding register, puts the test code or the synthesizer's code on
// the macro's D inputs, and sequences the macro's RST_N and PD pins into and out of power-down.
module clofold_ctrl (
    input  logic       clk96,
    input  logic       rst_n,
    input  logic       sck,
    input  logic       sdi,
    input  logic       cs_n,
    input  logic [7:0] code,
    output logic [7:0] d,
    output logic [4:0] trim,
    output logic       pd,
    output logic       macro_rst_n
);
    localparam int FRAME = 15;
    localparam logic [4:0] TRIM_RESET = 5'd16;  // bias mid word

    // reset of the logic's own registers: asynchronous assert, synchronous release
    logic rst_meta, rst_n_sync;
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

    // frame: shift MSB first, count saturates at FRAME + 1 so that longer frames never match
    logic [FRAME-1:0] shift;
    logic [4:0]       count;
    always_ff @(posedge clk96 or negedge rst_n_sync)
        if (!rst_n_sync) begin
            shift <= '0;
            count <= '0;
        end else if (!selected) begin
            count <= '0;
        end else if (sck_rise) begin
            shift <= {shift[FRAME-2:0], sdi_s[1]};
            if (count != 5'(FRAME + 1)) count <= count + 5'd1;
        end

    // holding register: loaded on CS_N rising after exactly FRAME bits; reset by rst_n_sync alone, so
    // the trim word and the test code hold through a power-down and a frame sent during one lands
    logic       pd_request;  // 0 from reset: the macro runs as it leaves reset
    logic       test_enable;
    logic [7:0] test_code;
    always_ff @(posedge clk96 or negedge rst_n_sync)
        if (!rst_n_sync) begin
            pd_request  <= 1'b0;
            test_enable <= 1'b0;
            trim        <= TRIM_RESET;
            test_code   <= 8'd0;
        end else if (cs_rise && count == 5'(FRAME)) begin
            {pd_request, test_enable, trim, test_code} <= shift;
        end

    // power-down sequencer; PD and RST_N leave flops, so the macro's pins never glitch.
    // entry: RST_N low, two CLK96 edges (clk_gen's synchronous reset puts Q1 = Q2 = 0 while CLK96
    // still reaches it), then PD high, which gates CLK96 inside clk_gen with the counter at rest.
    // exit: PD low, two CLK96 edges (clk_gen clears under reset with CLK96 back), then RST_N high.
    // The logic's reset leaves it waiting with PD low, so RST_N rises two edges after rst_n_sync,
    // as at the exit.
    logic waited;  // one CLK96 edge of the two has passed
    always_ff @(posedge clk96 or negedge rst_n_sync)
        if (!rst_n_sync) begin
            macro_rst_n <= 1'b0;
            pd          <= 1'b0;
            waited      <= 1'b0;
        end else if (macro_rst_n) begin
            if (pd_request) macro_rst_n <= 1'b0;
        end else if (pd) begin
            if (!pd_request) pd <= 1'b0;
        end else if (!waited) begin
            waited <= 1'b1;
        end else begin
            waited <= 1'b0;
            if (pd_request) pd <= 1'b1;
            else            macro_rst_n <= 1'b1;
        end

    // combinational: the code is launched half a cycle ahead of PH0; held at 0 in power-down so
    // that D does not toggle the switch cells' inputs
    assign d = pd ? 8'd0 : test_enable ? test_code : code;
endmodule
