`timescale 1ns/1ps

// Icarus 13 refuses a string parameter passed on from another parameter, so the model's parameter
// file comes in as a macro (iverilog -DCTL_PARAMS=\"path\").
`ifndef CTL_PARAMS
`define CTL_PARAMS "tests/cases/ctl_model.txt"
`endif

module ctl_bench;

    // The counts are the bench's own, not read from the controller, so a changed count fails.
    localparam int RESET_SAMPLES = 80;
    localparam int CHANGE_SAMPLES = 10;
    localparam int RESET_SYNC = 2;
    localparam int REQUEST_SYNC = 3;

    localparam real FAST_NS = 50.0;
    localparam real SLOW_NS = 200.0;
    localparam real TONE_HZ = 1.09375e6;
    localparam real AMPLITUDE = 0.35;
    localparam real ERROR_BOUND = 10e-3;
    localparam real CM_BOUND = 20e-3;
    localparam real TWO_PI = 6.283185307179586;
    localparam int STEPS = 20;
    localparam int WAIT_LIMIT = 400;
    localparam int REPORT_LIMIT = 30;

    int reversals[3] = '{1, 4, 9};

    logic clk;
    logic rst_n;
    logic pon;
    logic enabled;
    logic speed_req;
    logic speed;
    logic ready;
    real  inp;
    real  inn;
    real  outp;
    real  outn;

    boxhold_ctl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .pon       (pon),
        .speed_req (speed_req),
        .speed     (speed),
        .ready     (ready)
    );

    boxhold_model #(.PARAMS(`CTL_PARAMS)) model (
        .clk    (clk),
        .speed  (speed),
        .enable (enabled),
        .inp    (inp),
        .inn    (inn),
        .outp   (outp),
        .outn   (outn)
    );

    assign enabled = rst_n & pon;

    int  failures = 0;
    int  checks = 0;
    real vcm;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= REPORT_LIMIT) $display("failed: %0.3f ns: %s", $realtime, message);
        end
    endtask

    // vcm from the model's parameter file
    function automatic real read_vcm(input string path);
        int    file;
        string line;
        string name;
        real   value;
        bit    found;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "ctl_bench: cannot open the model's parameters '%s'", path);
        found = 0;
        while (!found && $fgets(line, file) > 0)
            if ($sscanf(line, "%s %f", name, value) == 2 && name == "vcm") found = 1;
        $fclose(file);
        if (!found) $fatal(1, "ctl_bench: no vcm in '%s'", path);
        return value;
    endfunction

    // sample clock
    real period_ns = FAST_NS;
    real cycle_ns = FAST_NS;
    real last_rise_ns = -1.0;
    event read_sample;

    initial begin
        clk = 1'b0;
        #5.0;
        forever begin
            cycle_ns = period_ns;
            last_rise_ns = $realtime;
            clk = 1'b1;
            #(cycle_ns / 2.0) clk = 1'b0;
            #(cycle_ns / 2.0 - 1.0) -> read_sample;
            #1.0;
        end
    end

    // input tone
    initial begin
        inp = 0.0;
        inn = 0.0;
        #0.001;
        forever begin
            inp = vcm + AMPLITUDE * $sin(TWO_PI * TONE_HZ * $realtime * 1e-9);
            inn = vcm - AMPLITUDE * $sin(TWO_PI * TONE_HZ * $realtime * 1e-9);
            #0.25;
        end
    end

    // held samples against the input at the sampling instant
    real ideal;
    int  since_enable = -1;
    int  first_valid = -1;
    int  ready_at = -1;
    int  held = 0;
    int  held_ready = 0;
    int  invalid_low = 0;
    real worst_ready_error = 0.0;
    real worst_ready_cm = 0.0;

    always @(negedge clk) ideal = inp - inn;

    always @(read_sample) begin
        real error;
        real cm;
        bit  valid;
        error = (outp - outn) - ideal;
        cm = (outp + outn) / 2.0 - vcm;
        valid = error <= ERROR_BOUND && error >= -ERROR_BOUND && cm <= CM_BOUND && cm >= -CM_BOUND;
        held++;
        if (ready === 1'b1) begin
            held_ready++;
            if (error > worst_ready_error) worst_ready_error = error;
            if (-error > worst_ready_error) worst_ready_error = -error;
            if (cm > worst_ready_cm) worst_ready_cm = cm;
            if (-cm > worst_ready_cm) worst_ready_cm = -cm;
        end else if (!valid) invalid_low++;
        check(ready !== 1'b1 || valid,
              $sformatf("ready high on an invalid sample (error %0.2f mV, cm %0.2f mV)", error * 1e3, cm * 1e3));
        check(!(ready === 1'b1 && speed === 1'b0 && cycle_ns < SLOW_NS),
              $sformatf("ready high with speed low and a %0.1f ns period", cycle_ns));
        if (enabled === 1'b1) begin
            since_enable++;
            if (!valid) first_valid = -1;
            else if (first_valid < 0) first_valid = since_enable;
            if (ready === 1'b1 && ready_at < 0) ready_at = since_enable;
        end
    end

    // counts from each reset release and SPEED edge
    int   since_release = 0;
    int   since_speed = CHANGE_SAMPLES;
    int   since_request = 0;
    logic last_speed = 1'b1;
    bit   expected;

    always @(speed_req) since_request = 0;

    always @(negedge enabled) begin
        since_release = 0;
        since_speed = CHANGE_SAMPLES;
        last_speed = 1'b1;
    end

    // A request made at the edge itself is counted from that edge, so the increment comes first.
    always @(posedge clk) begin
        since_request++;
        #0.01;
        if (enabled !== 1'b1)
            check(ready === 1'b0 && speed === 1'b1, "ready not low or speed not high in reset or with PON low");
        else begin
            since_release++;
            if (speed !== last_speed) since_speed = 0;
            else since_speed++;
            expected = since_release >= RESET_SAMPLES + RESET_SYNC && since_speed >= CHANGE_SAMPLES;
            check(ready === expected,
                  $sformatf("ready %b, expected %b, %0d samples after reset and %0d after the SPEED edge",
                            ready, expected, since_release, since_speed));
            if (since_release >= RESET_SYNC + REQUEST_SYNC && since_request >= REQUEST_SYNC)
                check(speed === speed_req, $sformatf("speed %b has not followed the request %b", speed, speed_req));
        end
        last_speed = speed;
    end

    // SPEED moves only at the start of track
    always @(speed)
        if (enabled === 1'b1 && $realtime > 0.0)
            check($realtime == last_rise_ns, "speed changed away from a rising edge of CLK");

    // the system's side
    task automatic samples(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_speed(input bit wanted);
        int count;
        count = 0;
        while (speed !== wanted && count < WAIT_LIMIT) begin
            @(posedge clk);
            #0.02;
            count++;
        end
        check(speed === wanted, $sformatf("speed not %b within %0d samples", wanted, WAIT_LIMIT));
    endtask

    task automatic wait_ready(input bit wanted);
        int count;
        count = 0;
        do begin
            @(posedge clk);
            #0.02;
            count++;
        end while (!(speed === wanted && ready === 1'b1) && count < WAIT_LIMIT);
        check(speed === wanted && ready === 1'b1,
              $sformatf("no ready with speed %b within %0d samples", wanted, WAIT_LIMIT));
    endtask

    // Slow CLK before asking for 5 MS/s, and raise it only once speed is high and ready. Ready
    // is read only after the synchroniser has passed the last request, or it may be the old one.
    task automatic set_rate(input bit fast, input real offset_ns);
        if (!fast && period_ns != SLOW_NS) begin
            period_ns = SLOW_NS;
            @(posedge clk);
        end
        @(posedge clk);
        #(offset_ns);
        speed_req = fast;
        samples(REQUEST_SYNC);
        wait_ready(fast);
        if (fast) period_ns = FAST_NS;
    endtask

    task automatic reset_pulse(input real length_ns, input real offset_ns);
        @(posedge clk);
        #(offset_ns);
        rst_n = 1'b0;
        #0.01;
        check(ready === 1'b0 && speed === 1'b1, "reset did not clear ready and set speed at once");
        #(length_ns);
        rst_n = 1'b1;
        since_enable = -1;
        first_valid = -1;
        ready_at = -1;
    endtask

    // the macro's detector trips on a supply dip while rst_n stays high
    task automatic por_trip(input real length_ns, input real offset_ns);
        @(posedge clk);
        #(offset_ns);
        pon = 1'b0;
        #0.01;
        check(ready === 1'b0 && speed === 1'b1, "PON low did not clear ready and set speed at once");
        #(length_ns);
        pon = 1'b1;
        since_enable = -1;
        first_valid = -1;
        ready_at = -1;
    endtask

    task automatic report_start(input string name);
        $display("%s: held samples from enable to the first of the valid run %0d, to ready %0d",
                 name, first_valid, ready_at);
    endtask

    initial begin
        vcm = read_vcm(`CTL_PARAMS);
        rst_n = 1'b0;
        pon = 1'b0;
        speed_req = 1'b1;

        // power-up at 20 MS/s, PON rising before the reset is released
        #(5.0 + FAST_NS + 20.0);
        pon = 1'b1;
        #(2 * FAST_NS - 8.0);
        rst_n = 1'b1;
        wait_ready(1'b1);
        samples(30);
        report_start("power-up, 20 MHz");

        // request offsets over one 5 MHz period, both orders
        for (int step = 0; step < STEPS; step++) begin
            set_rate(1'b0, step * SLOW_NS / STEPS);
            samples(4);
            set_rate(1'b1, step * SLOW_NS / STEPS);
            samples(12);
        end

        // a request reversed while its count runs
        period_ns = SLOW_NS;
        samples(2);
        foreach (reversals[index]) begin
            speed_req = 1'b0;
            wait_speed(1'b0);
            samples(reversals[index]);
            #37.0 speed_req = 1'b1;
            wait_speed(1'b1);
            samples(reversals[index]);
            #113.0 speed_req = 1'b0;
            samples(REQUEST_SYNC);
            wait_ready(1'b0);
            samples(3);
            set_rate(1'b1, 61.0);
            period_ns = SLOW_NS;
            samples(2);
        end

        // request pulses shorter than a period: one clear of the edges, one across an edge
        @(posedge clk);
        #20.0 speed_req = 1'b0;
        #30.0 speed_req = 1'b1;
        samples(6);
        @(posedge clk);
        #185.0 speed_req = 1'b0;
        #30.0 speed_req = 1'b1;
        samples(REQUEST_SYNC);
        wait_ready(1'b1);
        samples(4);

        // reset at 20 MS/s
        set_rate(1'b1, 0.0);
        samples(10);
        reset_pulse(3 * FAST_NS, 7.0);
        wait_ready(1'b1);
        samples(20);
        report_start("reset, 20 MHz");

        // reset at 5 MS/s with 5 MS/s requested: SPEED falls during the count after reset
        set_rate(1'b0, 90.0);
        samples(5);
        reset_pulse(2 * SLOW_NS, 140.0);
        wait_ready(1'b0);
        samples(10);
        report_start("reset, 5 MHz, SPEED low");

        // reset during a count after a SPEED change, then back to 20 MS/s
        speed_req = 1'b1;
        wait_speed(1'b1);
        samples(3);
        reset_pulse(SLOW_NS / 2.0, 30.0);
        wait_ready(1'b1);
        period_ns = FAST_NS;
        samples(20);

        // a short reset in hold at 20 MS/s
        reset_pulse(1.0, 30.0);
        wait_ready(1'b1);
        samples(20);
        report_start("short reset, 20 MHz");

        // a 1 us supply dip that trips the detector at 20 MS/s, then one at 5 MS/s with SPEED low
        por_trip(1000.0, 12.0);
        wait_ready(1'b1);
        samples(20);
        report_start("detector trip, 20 MHz");
        set_rate(1'b0, 45.0);
        samples(5);
        por_trip(1000.0, 170.0);
        wait_ready(1'b0);
        samples(10);
        report_start("detector trip, 5 MHz, SPEED low");
        set_rate(1'b1, 0.0);
        samples(10);

        $display("held samples %0d, with ready %0d, invalid with ready low %0d", held, held_ready, invalid_low);
        $display("with ready high: largest error %0.3f mV, largest common-mode error %0.3f mV",
                 worst_ready_error * 1e3, worst_ready_cm * 1e3);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
