`timescale 1ns / 1ps

module reset_tb;

    localparam int SETTLE_CYCLES = 5;
    localparam int WINDOW_CYCLES = 100;
    localparam time PERIOD = 10us;

    logic clk, rst_n, rx_req, test_req, dout;
    logic en, settle, test_en, dout_sync, done, pass;

    int checks;
    int unknown;

    demod_ctrl #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .WINDOW_CYCLES(WINDOW_CYCLES)
    ) control (.*);

    task automatic check(input string label);
        logic [5:0] outputs;
        string names [6] = '{"en", "settle", "test_en", "dout_sync", "done", "pass"};
        string found;
        outputs = {en, settle, test_en, dout_sync, done, pass};
        checks++;
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            if (outputs[5 - bit_index] !== 1'b0 && outputs[5 - bit_index] !== 1'b1) begin
                unknown++;
                found = {found, " ", names[bit_index]};
            end
        end
        if (found.len() != 0) $display("unknown at %0t (%s):%s", $time, label, found);
    endtask

    task automatic cycle(input string label);
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
        check(label);
    endtask

    task automatic drive(input logic level);
        {clk, rx_req, test_req, dout} = {4{level}};
    endtask

    initial begin
        $timeformat(-6, 1, " us", 0);
        checks = 0;
        unknown = 0;

        // power-up: rst_n falls from unknown, every input unknown
        #1us rst_n = 1'b0;
        #1us check("reset, inputs x");

        // the clock and the inputs at each level under reset
        drive(1'bx); #(PERIOD) check("reset, inputs x");
        drive(1'bz); #(PERIOD) check("reset, inputs z");
        drive(1'b0); #(PERIOD) check("reset, inputs 0");
        drive(1'b1); #(PERIOD) check("reset, inputs 1");
        {rx_req, test_req, dout} = 3'bxxx;
        repeat (3) begin
            clk = 1'b0; #(PERIOD / 2) check("reset, clock running, inputs x");
            clk = 1'b1; #(PERIOD / 2) check("reset, clock running, inputs x");
        end
        {rx_req, test_req, dout} = 3'b111;
        repeat (3) begin
            clk = 1'b0; #(PERIOD / 2) check("reset, clock running, inputs 1");
            clk = 1'b1; #(PERIOD / 2) check("reset, clock running, inputs 1");
        end

        // release with known inputs, before the first clock edge
        clk = 1'b0;
        {rx_req, test_req, dout} = 3'b000;
        #(PERIOD / 2) rst_n = 1'b1;
        #1us check("released, no clock yet");
        repeat (4) cycle("idle");

        // receive mode
        rx_req = 1'b1;
        repeat (SETTLE_CYCLES + 4) cycle("receive");

        // test mode through one whole window, dout at 5 kHz
        test_req = 1'b1;
        for (int count = 0; count < SETTLE_CYCLES + WINDOW_CYCLES + 10; count++) begin
            if (count % 10 == 3) dout = !dout;
            cycle("test mode");
        end
        if (done !== 1'b1) $fatal(1, "test mode never finished its window (done = %b)", done);

        // reset again in the middle of test mode, inputs unknown
        {rx_req, test_req, dout} = 3'bxxx;
        #(PERIOD / 4) rst_n = 1'b0;
        #1us check("reset from test mode");
        repeat (2) cycle("reset from test mode, inputs x");

        $display("%0d checks of six outputs", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
