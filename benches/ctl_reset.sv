`timescale 1ns/1ps

module ctl_reset;

    // no initial values: every input and register starts unknown
    logic clk;
    logic rst_n;
    logic pon;
    logic speed_req;
    logic speed;
    logic ready;

    boxhold_ctl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .pon       (pon),
        .speed_req (speed_req),
        .speed     (speed),
        .ready     (ready)
    );

    bit speed_unknown = 0;
    bit ready_unknown = 0;
    int looks = 0;

    task automatic look;
        looks++;
        if ($isunknown(speed)) speed_unknown = 1;
        if ($isunknown(ready)) ready_unknown = 1;
    endtask

    initial begin
        // reset with the clock and the request still unknown
        #20.0 rst_n = 1'b0;
        #1.0 look();

        // clock running, reset held
        clk = 1'b0;
        repeat (4) begin
            #25.0 clk = 1'b1;
            #1.0 look();
            #24.0 clk = 1'b0;
        end

        // request and PON known, reset released between edges
        speed_req = 1'b1;
        pon = 1'b1;
        #10.0 rst_n = 1'b1;
        #15.0;
        repeat (100) begin
            #25.0 clk = 1'b1;
            #1.0 look();
            #24.0 clk = 1'b0;
        end

        $display("looks %0d, speed unknown %0d, ready unknown %0d", looks, speed_unknown, ready_unknown);
        $display("reset_unknown = %0d", int'(speed_unknown) + int'(ready_unknown));
        $finish;
    end

endmodule
