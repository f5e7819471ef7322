`timescale 1ns / 1ps

module demod_ctrl #(
    parameter int SETTLE_CYCLES = 5,
    parameter int WINDOW_CYCLES = 100,
    parameter int EDGES_MIN     = 8,
    parameter int EDGES_MAX     = 12
) (
    input  logic clk,
    input  logic rst_n,
    input  logic rx_req,
    input  logic test_req,
    input  logic dout,
    output logic en,
    output logic settle,
    output logic test_en,
    output logic dout_sync,
    output logic done,
    output logic pass
);

    localparam int COUNT_WIDTH  = $clog2(SETTLE_CYCLES + 1);
    localparam int WINDOW_WIDTH = $clog2(WINDOW_CYCLES + 1);
    localparam int EDGES_WIDTH  = $clog2(EDGES_MAX + 2);

    logic [1:0] dout_meta;
    logic [COUNT_WIDTH-1:0] settle_count;
    logic mode_change;

    logic dout_last;
    logic dout_edge;
    logic counting;
    logic window_end;
    logic [WINDOW_WIDTH-1:0] window_count;
    logic [EDGES_WIDTH-1:0] edge_count;
    logic [EDGES_WIDTH-1:0] edge_next;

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

    // edge counter, test mode only
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) dout_last <= 1'b0;
        else        dout_last <= dout_sync;
    end

    assign dout_edge  = dout_sync != dout_last;
    assign counting   = test_en && !settle && !done;
    assign window_end = window_count == WINDOW_WIDTH'(WINDOW_CYCLES - 1);

    // the count stops at all ones, above EDGES_MAX, so a fast dout still fails
    always_comb begin
        edge_next = edge_count;
        if (dout_edge && edge_count != '1) edge_next = edge_count + 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= '0;
            edge_count   <= '0;
            done         <= 1'b0;
            pass         <= 1'b0;
        end else if (mode_change || (!counting && !done)) begin
            window_count <= '0;
            edge_count   <= '0;
            done         <= 1'b0;
            pass         <= 1'b0;
        end else if (counting) begin
            edge_count <= edge_next;
            if (window_end) begin
                done <= 1'b1;
                pass <= edge_next >= EDGES_WIDTH'(EDGES_MIN) && edge_next <= EDGES_WIDTH'(EDGES_MAX);
            end else begin
                window_count <= window_count + 1'b1;
            end
        end
    end

endmodule
