`timescale 1ns / 1ps

// ngspice d_cosim keeps port order only for one vector each way
module demod_ctrl_cosim (
    input  logic [4:0] inputs,
    output logic [5:0] outputs
);

    demod_ctrl control (
        .clk      (inputs[4]),
        .rst_n    (inputs[3]),
        .rx_req   (inputs[2]),
        .test_req (inputs[1]),
        .dout     (inputs[0]),
        .en       (outputs[5]),
        .settle   (outputs[4]),
        .test_en  (outputs[3]),
        .dout_sync(outputs[2]),
        .done     (outputs[1]),
        .pass     (outputs[0])
    );

endmodule
