// ============================================================================
// wigmat_ctrl.sv: bank code counter and tester mode
// ============================================================================
`timescale 1ns / 1ps

module wigmat_ctrl (
    input  logic       EN,
    input  logic       RST_N,
    input  logic       READY,
    input  logic       DEC,
    input  logic       TEST,
    input  logic [3:0] CODE_IN,
    output logic [3:0] CODE,
    output logic       DEC_OUT
);

    // RST_N clears every flop at once but is released through two flops on
    // the falling edge, so no flop leaves reset close to its clock edge.
    logic reset_meta, reset_n;

    always_ff @(negedge EN or negedge RST_N) begin
        if (!RST_N) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // READY and TEST are asynchronous to EN. Both pass two falling-edge
    // flops, so a mode only ever changes on a falling edge.
    logic ready_meta, ready_sync;
    logic test_meta, test_mode;

    always_ff @(negedge EN or negedge reset_n) begin
        if (!reset_n) begin
            ready_meta <= 1'b0;
            ready_sync <= 1'b0;
            test_meta  <= 1'b0;
            test_mode  <= 1'b0;
        end else begin
            ready_meta <= READY;
            ready_sync <= ready_meta;
            test_meta  <= TEST;
            test_mode  <= test_meta;
        end
    end

    // Tester mode loads CODE_IN in place of counting, whatever READY is.
    // DEC high means inductive: one code down; low means capacitive: one up.
    always_ff @(negedge EN or negedge reset_n) begin
        if (!reset_n)
            CODE <= 4'd0;
        else if (test_mode)
            CODE <= CODE_IN;
        else if (!ready_sync)
            CODE <= 4'd0;
        else if (DEC && CODE != 4'd0)
            CODE <= CODE - 4'd1;
        else if (!DEC && CODE != 4'd15)
            CODE <= CODE + 4'd1;
    end

    // decision pin quiet outside tester mode
    assign DEC_OUT = test_mode & DEC;

endmodule
