module boxhold_ctl #(
    parameter int RESET_SAMPLES = 80,
    parameter int CHANGE_SAMPLES = 10
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pon,
    input  logic speed_req,
    output logic speed,
    output logic ready
);

    localparam int WIDTH = $clog2(RESET_SAMPLES + 1);

    logic             enable_n;
    logic [1:0]       reset_sync;
    logic             run;
    logic [1:0]       request_sync;
    logic             change;
    logic [WIDTH-1:0] remaining;
    logic [WIDTH-1:0] next_remaining;

    // reset and the macro's power-on flag: asserted at once, released on CLK
    assign enable_n = !(rst_n && pon);

    always_ff @(posedge clk or posedge enable_n)
        if (enable_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run = reset_sync[1];

    // request synchroniser
    always_ff @(posedge clk or negedge run)
        if (!run) request_sync <= 2'b11;
        else      request_sync <= {request_sync[0], speed_req};

    assign change = request_sync[1] != speed;

    // A change reloads the count only where less is left, so a request taken during the count
    // after reset does not shorten it.
    always_comb begin
        next_remaining = (remaining == '0) ? '0 : remaining - 1'b1;
        if (change && next_remaining < WIDTH'(CHANGE_SAMPLES))
            next_remaining = WIDTH'(CHANGE_SAMPLES);
    end

    // speed, count and ready, all on the start of track
    always_ff @(posedge clk or negedge run)
        if (!run) begin
            speed     <= 1'b1;
            remaining <= WIDTH'(RESET_SAMPLES);
            ready     <= 1'b0;
        end else begin
            if (change) speed <= request_sync[1];
            remaining <= next_remaining;
            ready     <= next_remaining == '0;
        end

endmodule
