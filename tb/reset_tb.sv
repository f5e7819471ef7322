`timescale 1ns / 1ps

module reset_tb;

    localparam int SETTLE_CYCLES = 5;
    localparam int WINDOW_CYCLES = 100;
    localparam time PERIOD = 10us;
    localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES + 1);

    logic clk, rst_n, rx_req, test_req, dout;
    logic en, settle, test_en, dout_sync, done, pass;

    int checks;
    int unknown;
    int settle_errors;
    int releases;
    int probes;

    time clock_time;
    time mode_time;
    time settle_time;
    logic settle_last;
    logic settle_reference;

    demod_ctrl #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .WINDOW_CYCLES(WINDOW_CYCLES)
    ) control (.*);

    // the former combinational settle, on the same registers, as the timing reference
    assign settle_reference = (control.settle_count != 0) || !en;

    always @(posedge clk) clock_time = $time;
    always @(en or test_en) if (rst_n === 1'b1 && $time == clock_time) mode_time = $time;

    // settle may change only at a clock edge or under reset, and at most once in a time
    // step. A wake-up to an unchanged level means that it moved and came back.
    always @(settle) begin
        if (rst_n === 1'b1 && $time != clock_time) begin
            settle_errors++;
            $display("settle changed off a clock edge at %0t", $time);
        end
        if (settle === settle_last || $time == settle_time) begin
            settle_errors++;
            $display("settle glitched at %0t", $time);
        end
        settle_last = settle;
        settle_time = $time;
    end

    // en and the timer are forced between clock edges so that the combinational form
    // would flip, and then put back. A settle from a register must not move.
    always @(posedge clk) begin
        logic settle_before, en_saved;
        logic [COUNT_WIDTH-1:0] count_saved;
        if (rst_n === 1'b1) begin
            #(PERIOD / 4);
            {settle_before, en_saved, count_saved} = {settle, en, control.settle_count};
            if (settle_before) begin
                force control.en = 1'b1;
                force control.settle_count = '0;
            end else begin
                force control.en = 1'b0;
            end
            #1us;
            if (settle !== settle_before) begin
                settle_errors++;
                $display("settle followed en or the timer between clock edges at %0t", $time);
            end
            force control.en = en_saved;
            force control.settle_count = count_saved;
            release control.en;
            release control.settle_count;
            probes++;
        end
    end

    always @(negedge settle) begin
        if (rst_n === 1'b1) begin
            releases++;
            if (en !== 1'b1 || $time - mode_time != SETTLE_CYCLES * PERIOD) begin
                settle_errors++;
                $display("settle released at %0t, %0t after en or test_en changed", $time, $time - mode_time);
            end
        end
    end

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
        if (settle !== settle_reference) begin
            settle_errors++;
            $display("settle %b at %0t (%s), reference %b", settle, $time, label, settle_reference);
        end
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
        settle_errors = 0;
        releases = 0;
        probes = 0;
        settle_time = '1;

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

        // out of receive until the timer has run out, so en rises with the count at zero
        rx_req = 1'b0;
        repeat (SETTLE_CYCLES + 2) cycle("receive off");
        rx_req = 1'b1;
        repeat (SETTLE_CYCLES + 4) cycle("receive again");

        // test mode through one whole window, dout at 5 kHz
        test_req = 1'b1;
        for (int count = 0; count < SETTLE_CYCLES + WINDOW_CYCLES + 10; count++) begin
            if (count % 10 == 3) dout = !dout;
            cycle("test mode");
        end
        if (done !== 1'b1) $fatal(1, "test mode never finished its window (done = %b)", done);

        // out of test mode, then into it again
        test_req = 1'b0;
        repeat (SETTLE_CYCLES + 2) cycle("test mode off");
        test_req = 1'b1;
        repeat (SETTLE_CYCLES + 10) cycle("test mode again");

        // reset again in the middle of test mode, inputs unknown
        {rx_req, test_req, dout} = 3'bxxx;
        #(PERIOD / 4) rst_n = 1'b0;
        #1us check("reset from test mode");
        repeat (2) cycle("reset from test mode, inputs x");

        // receive twice, test mode on, off and on again
        if (settle_errors != 0 || releases != 5 || probes == 0)
            $fatal(1, "%0d settle timing errors, %0d releases of settle seen, %0d probes",
                   settle_errors, releases, probes);

        $display("%0d checks of six outputs", checks);
        $display("settle released %0d times, each %0d periods after en or test_en changed",
                 releases, SETTLE_CYCLES);
        $display("settle held through %0d forced changes of en and the timer", probes);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
