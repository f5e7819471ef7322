`timescale 1ns / 1ps

module demod_ctrl #(
    parameter int SETTLE_CYCLES = 5
) (
    input  logic clk,
    input  logic rst_n,
    input  logic rx_req,
    input  logic test_req,
    input  logic dout,
    output logic en,
    output logic settle,
    output logic test_en,
    output logic dout_sync
);

    localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES + 1);

    logic [1:0] dout_meta;
    logic [COUNT_WIDTH-1:0] settle_count;
    logic mode_change;

    // dout is asynchronous to the tag clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) dout_meta <= 2'b00;
        else        dout_meta <= {dout_meta[0], dout};
    end

    assign dout_sync = dout_meta[1];

    // mode registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en      <= 1'b0;
            test_en <= 1'b0;
        end else begin
            en      <= rx_req;
            test_en <= test_req;
        end
    end

    assign mode_change = (rx_req != en) || (test_req != test_en);

    // settle timer, restarted on every change of en or test_en
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                 settle_count <= COUNT_WIDTH'(SETTLE_CYCLES);
        else if (mode_change)       settle_count <= COUNT_WIDTH'(SETTLE_CYCLES);
        else if (settle_count != 0) settle_count <= settle_count - 1'b1;
    end

    assign settle = (settle_count != 0) || !en;

endmodule
