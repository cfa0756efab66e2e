`timescale 1ns / 1fs

// Icarus passes no parameter expression to a string parameter, so the file names come in as macros
// (iverilog -DPARAMS='"file"' -DRECORD='"file"').
`ifndef PARAMS
`define PARAMS ""
`endif
`ifndef RECORD
`define RECORD "held.txt"
`endif

// The bias settles in whole periods before the record's clock and tone start, so the first sample
// sees what the transistor benches' operating point gives.
module model_tb #(parameter int SEED = 1,
                  parameter bit NOISE = 0, parameter bit SPEED = 1, parameter real FS = 20.0e6,
                  parameter int TONE = 31, parameter int SAMPLES = 64, parameter int WARM = 4,
                  parameter real AMPLITUDE = 0.35, parameter int SETTLE = 40);

    localparam real PI = 3.14159265358979;
    localparam real PERIOD = 1.0e9 / FS;
    localparam int INPUT_STEPS = 1000;
    localparam real INPUT_STEP = PERIOD / INPUT_STEPS;

    logic clk = 1'b1;
    logic enable = 1'b0;
    real inp, inn, outp, outn;
    real vin [0:SAMPLES-1];
    real held_p [0:SAMPLES-1];
    real held_n [0:SAMPLES-1];
    real held_cm [0:SAMPLES-1];
    real start;
    integer record;

    boxhold_model #(.PARAMS(`PARAMS), .SEED(SEED), .NOISE(NOISE)) dut (
        .clk(clk), .speed(SPEED ? 1'b1 : 1'b0), .enable(enable), .inp(inp), .inn(inn), .outp(outp), .outn(outn));

    function automatic real tone_at(input real t);
        return AMPLITUDE * $sin(2 * PI * TONE * FS / SAMPLES * (t - start) * 1.0e-9);
    endfunction

    // clock: high for the first half of each period
    initial begin
        start = SETTLE * PERIOD;
        enable = 1'b1;
        forever begin
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2) clk = 1'b1;
        end
    end

    // input: set half a step before each of the model's reads to the value at that read
    initial begin
        #(INPUT_STEP / 2);
        forever begin
            inp = dut.vcm + ($realtime >= start ? tone_at($realtime + INPUT_STEP / 2) : 0.0);
            inn = dut.vcm - ($realtime >= start ? tone_at($realtime + INPUT_STEP / 2) : 0.0);
            #(INPUT_STEP);
        end
    end

    initial begin
        #(start);
        for (int k = -WARM; k < SAMPLES; k++) begin
            #(PERIOD / 2);
            if (k >= 0) vin[k] = 2 * tone_at($realtime + dut.t_sample * 1.0e9);
            #(PERIOD / 2 - 1.0);
            if (k >= 0) begin
                held_p[k] = outp;
                held_n[k] = outn;
                held_cm[k] = dut.vcm;
            end
            #(1.0);
        end
        record = $fopen(`RECORD, "w");
        if (record == 0) $fatal(1, "model_tb: cannot write %s", `RECORD);
        $fdisplay(record, "k outp outn vin vcm");
        for (int k = 0; k < SAMPLES; k++)
            $fdisplay(record, "%0d %.12e %.12e %.12e %.12e", k, held_p[k], held_n[k], vin[k], held_cm[k]);
        $fclose(record);
        $finish;
    end

endmodule
