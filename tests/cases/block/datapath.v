// cedar_block: a pipelined datapath for placing and routing cedar flops beside
// the kit's combinational cells (issue 5). Four W-bit lanes and a 2-bit opcode
// pass through STAGES register stages; between stages each lane is an adder,
// a rotate-xor, an add-or-mask or a mux, chosen by the opcode that travels with
// the data. With W=8, STAGES=6: 6 x (4x8 + 2) = 204 flops.
//
// Every pipeline register is an explicit block_reg instance. block_reg is not
// written here: tests/cases/block/regs.tcl generates it from cells/library.tcl,
// either with every cedar flop (cells dealt round-robin over the registers by
// the index K, banks where a cell has several data pins) or with
// sky130_fd_sc_hd__dfxtp_1 only, so the same RTL builds both blocks of the sweep.
// rst_n drives the asynchronous reset or set of the cedar flops that have one
// (the dfxtp_1 block leaves it unused).
// The opcode and the d lane pass flop to flop through at most a mux: the short
// paths on which a cedar flop's hold time (longer than its clock-to-Q) needs
// hold buffers.
module cedar_block #(parameter W = 8, parameter STAGES = 6) (
    input              clk,
    input              rst_n,
    input  [W-1:0]     a, b, c, d,
    input  [1:0]       op,
    output [W-1:0]     ya, yb, yc, yd,
    output [1:0]       yo
);
    // stage s of a lane is bits [s*W +: W] of its bus
    wire [STAGES*W-1:0] qa, qb, qc, qd;
    wire [STAGES*2-1:0] qo;

    // stage 0 registers the inputs
    block_reg #(.W(W), .K(0)) ra0 (.clk(clk), .rst_n(rst_n), .d(a),  .q(qa[0 +: W]));
    block_reg #(.W(W), .K(1)) rb0 (.clk(clk), .rst_n(rst_n), .d(b),  .q(qb[0 +: W]));
    block_reg #(.W(W), .K(2)) rc0 (.clk(clk), .rst_n(rst_n), .d(c),  .q(qc[0 +: W]));
    block_reg #(.W(W), .K(3)) rd0 (.clk(clk), .rst_n(rst_n), .d(d),  .q(qd[0 +: W]));
    block_reg #(.W(2), .K(4)) ro0 (.clk(clk), .rst_n(rst_n), .d(op), .q(qo[0 +: 2]));

    genvar s;
    generate
        for (s = 1; s < STAGES; s = s + 1) begin : stage
            wire [W-1:0] a_i = qa[(s-1)*W +: W], b_i = qb[(s-1)*W +: W];
            wire [W-1:0] c_i = qc[(s-1)*W +: W], d_i = qd[(s-1)*W +: W];
            wire [1:0]   o_i = qo[(s-1)*2 +: 2];
            // rotate c left by s (mod W)
            wire [2*W-1:0] cc  = {c_i, c_i} << (s % W);
            wire [W-1:0]   rot = cc[2*W-1:W];
            wire [W-1:0] a_n = a_i + b_i;
            wire [W-1:0] b_n = o_i[0] ? (b_i ^ rot) : (b_i - c_i);
            wire [W-1:0] c_n = o_i[1] ? (c_i + d_i) : (c_i & ~d_i);
            wire [W-1:0] d_n = (o_i[0] ^ o_i[1]) ? a_i : d_i;
            block_reg #(.W(W), .K(5*s+0)) ra (.clk(clk), .rst_n(rst_n), .d(a_n), .q(qa[s*W +: W]));
            block_reg #(.W(W), .K(5*s+1)) rb (.clk(clk), .rst_n(rst_n), .d(b_n), .q(qb[s*W +: W]));
            block_reg #(.W(W), .K(5*s+2)) rc (.clk(clk), .rst_n(rst_n), .d(c_n), .q(qc[s*W +: W]));
            block_reg #(.W(W), .K(5*s+3)) rd (.clk(clk), .rst_n(rst_n), .d(d_n), .q(qd[s*W +: W]));
            block_reg #(.W(2), .K(5*s+4)) ro (.clk(clk), .rst_n(rst_n), .d(o_i), .q(qo[s*2 +: 2]));
        end
    endgenerate

    assign ya = qa[(STAGES-1)*W +: W];
    assign yb = qb[(STAGES-1)*W +: W];
    assign yc = qc[(STAGES-1)*W +: W];
    assign yd = qd[(STAGES-1)*W +: W];
    assign yo = qo[(STAGES-1)*2 +: 2];
endmodule
