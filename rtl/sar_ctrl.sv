// Sign-first SAR control

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       ph1,
    output logic       ph1e,
    output logic       ph2,
    output logic       rst,
    output logic       cmp_en,
    output logic [8:0] up,
    output logic [8:0] dn,
    output logic [9:0] data,
    output logic       valid
);

    localparam logic [4:0] LAST = 5'd23;

    logic [1:0] reset_sync;
    logic       run_n;
    logic [4:0] edge_count;
    logic       early;
    logic       sign;
    logic [8:0] magnitude;
    logic [8:0] trial;
    logic [8:0] kept;
    logic       decide;
    logic       sar_load;
    logic       code_load;
    logic       sar_clk;
    logic       code_clk;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // Count clock edges in the frame
    // Reset parks the count at the last edge, so the first frame opens with a full acquisition.
    always_ff @(posedge clk or negedge run_n)
        if (!run_n)                  edge_count <= LAST;
        else if (edge_count == LAST) edge_count <= '0;
        else                         edge_count <= edge_count + 5'd1;

    // Track phases on the falling edge
    // ph1 and rst rise at 23.5, ph1 falls at 2.5 and rst at 3.5.
    always_ff @(negedge clk or negedge run_n)
        if (!run_n) begin
            ph1 <= 1'b1;
            rst <= 1'b1;
        end else begin
            if (edge_count == LAST) ph1 <= 1'b1;
            else if (edge_count == 5'd2) ph1 <= 1'b0;

            if (edge_count == LAST) rst <= 1'b1;
            else if (edge_count == 5'd3) rst <= 1'b0;
        end

    // Open the comparator-side switch at edge 2
    // ph1e is ph1 cut short by a rising-edge flag, so it falls at 2 and rises with ph1 at 23.5.
    always_ff @(posedge clk or negedge run_n)
        if (!run_n)                      early <= 1'b1;
        else if (edge_count == 5'd1)     early <= 1'b0;
        else if (edge_count == LAST - 5'd1) early <= 1'b1;

    assign ph1e = ph1 & early;

    // Join the coupling capacitors to the DAC from edge 3 to 23
    always_ff @(posedge clk or negedge run_n)
        if (!run_n)                      ph2 <= 1'b0;
        else if (edge_count == 5'd2)     ph2 <= 1'b1;
        else if (edge_count == LAST - 5'd1) ph2 <= 1'b0;

    // Enable the comparator clock for edges 4.5, 6.5, ... 22.5
    // A flip-flop in sar_core clocked on the falling edge of the clock pin turns cmp_en into
    // clk_cmp, so the comparator fires half a clock after the rising edge that moves the DAC
    // lines and decides by the next rising edge. cmp_en is set on the rising edge before.
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) cmp_en <= 1'b0;
        else        cmp_en <= (edge_count >= 5'd3) && (edge_count <= 5'd21) && edge_count[0];

    // Keep the trial bit where the comparator agrees with the sign
    assign kept   = magnitude | ((cmp == sign) ? trial : '0);
    assign decide = (edge_count >= 5'd6) && (edge_count <= 5'd22) && !edge_count[0];

    // Gate the clock of the SAR and output registers
    // The SAR registers load only on edge 4 and the decision edges, and the code only on
    // edge 22, so their clocks are stopped on every other edge.
    assign sar_load  = (edge_count == 5'd4) || decide;
    assign code_load = edge_count == 5'd22;

`ifdef SYNTHESIS
    OPENROAD_CLKGATE sar_gate (.CK(clk), .E(sar_load), .GCK(sar_clk));
    OPENROAD_CLKGATE code_gate (.CK(clk), .E(code_load), .GCK(code_clk));
`else
    logic sar_open;
    logic code_open;

    // Latch the enables while clk is low, as the kit's gate does
    always_latch
        if (!clk) begin
            sar_open  = sar_load;
            code_open = code_load;
        end

    assign sar_clk  = clk & sar_open;
    assign code_clk = clk & code_open;
`endif

    // Take the sign and search the magnitude
    // The decision of edge 2k+0.5 is read at edge 2k+1, half a clock after the comparator fired.
    always_ff @(posedge sar_clk or negedge run_n)
        if (!run_n) begin
            sign      <= 1'b0;
            magnitude <= '0;
            trial     <= '0;
        end else if (edge_count == 5'd4) begin
            sign      <= cmp;
            magnitude <= '0;
            trial     <= 9'b1_0000_0000;
        end else if (decide) begin
            magnitude <= kept;
            trial     <= trial >> 1;
        end

    // Drive the trial and kept bits to one side of the DAC
    always_ff @(posedge sar_clk or negedge run_n)
        if (!run_n) begin
            up <= '0;
            dn <= '0;
        end else if (edge_count == 5'd4) begin
            up <= cmp  ? 9'b1_0000_0000 : '0;
            dn <= !cmp ? 9'b1_0000_0000 : '0;
        end else if (decide && edge_count != 5'd22) begin
            up <= sign  ? kept | (trial >> 1) : '0;
            dn <= !sign ? kept | (trial >> 1) : '0;
        end else if (edge_count == 5'd22) begin
            up <= '0;
            dn <= '0;
        end

    // Register the offset-binary code
    always_ff @(posedge code_clk or negedge run_n)
        if (!run_n)          data <= '0;
        else if (code_load)  data <= sign ? {1'b1, kept} : {1'b0, ~kept};

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) valid <= 1'b0;
        else        valid <= code_load;

endmodule
