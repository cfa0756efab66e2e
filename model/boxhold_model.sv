`timescale 1ns / 1fs

// not modelled:
// - the sampled charge's dependence on the input's slope, and on the previous sample beyond what the
//   pedestal and settle tables hold (they are measured with each level following one of the other sign)
// - junction capacitance on the top plates (one linear cs), and the bootstrapped gate's own lag
// - the OTA's input capacitance and the junctions on X moving with the signal
// - the clock generator's delays other than t_sample: the hold starts at the sampling instant
// - the charge sharing as the plates flip, the output common mode (held at vcm) and the CMFB
// - offset and mismatch, and supply or temperature moving during a run
module boxhold_model #(parameter string PARAMS = "", parameter int SEED = 1, parameter bit NOISE = 0) (
    input  logic clk,      // CLK: high tracks, falling edge samples, low holds
    input  logic speed,    // SPEED: 1 for 20 MS/s, 0 for 5 MS/s at a quarter of the bias
    input  logic enable,   // supply in range and reset released; low: bias off, outputs at vcm
    input  real  inp, inn,
    output real  outp, outn);

    localparam real PI = 3.14159265358979;
    localparam int TRACK_STEPS = 250;
    localparam int ROWS = 1024;
    localparam int RON = 0, PEDESTAL = 1, TRANSFER = 2, SETTLE = 3;
    localparam int REQUIRED = 3, TABLES = 4, SKIPPED = 4;
    localparam int SCALARS = 11, REQUIRED_SCALARS = 10;

    // parameters from the file
    real rs, cs, beta, vcm, ugf, sr, noise_track, noise_hold, t_start, tau_bias, t_sample;
    bit [SCALARS-1:0] given;
    real table_x [0:TABLES*ROWS-1];
    real table_y [0:TABLES*ROWS-1];
    int table_rows [0:TABLES-1];

    // state
    real plate_p, plate_n, last_p, last_n;
    realtime last_time, hold_time, rise_time;
    real step_ns;
    bit tracking;
    real goal, slew, tau_hold;
    real bias_from, bias_to;
    realtime bias_time;
    integer seed;

    function automatic int scalar_index(input string name);
        for (int i = 0; i < SCALARS; i++)
            if (name == scalar_name(i)) return i;
        return -1;
    endfunction

    function automatic string scalar_name(input int index);
        case (index)
            0: return "rs";
            1: return "cs";
            2: return "beta";
            3: return "vcm";
            4: return "ugf";
            5: return "sr";
            6: return "noise_track";
            7: return "noise_hold";
            8: return "t_start";
            9: return "tau_bias";
            default: return "t_sample";
        endcase
    endfunction

    function automatic int table_index(input string name);
        for (int t = 0; t < TABLES; t++)
            if (name == table_name(t)) return t;
        return SKIPPED;
    endfunction

    function automatic string table_name(input int index);
        case (index)
            RON: return "ron";
            PEDESTAL: return "pedestal";
            TRANSFER: return "transfer";
            default: return "settle";
        endcase
    endfunction

    task automatic set_scalar(input int index, input real value);
        case (index)
            0: rs = value;
            1: cs = value;
            2: beta = value;
            3: vcm = value;
            4: ugf = value;
            5: sr = value;
            6: noise_track = value;
            7: noise_hold = value;
            8: t_start = value;
            9: tau_bias = value;
            10: t_sample = value;
        endcase
        given[index] = 1'b1;
    endtask

    function automatic string without_comment(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#") return line.substr(0, i - 1);
        return line;
    endfunction

    function automatic string trimmed(input string line);
        int last;
        last = line.len() - 1;
        while (last >= 0 && (line[last] == "\n" || line[last] == "\r" || line[last] == " ")) last--;
        if (last < 0) return "";
        return line.substr(0, last);
    endfunction

    // parameter file
    initial begin : load
        integer file, fields, count, row, number, index, table_id;
        string line, word, name, extra;
        real value, x, y;

        given = '0;
        t_sample = 0;
        for (int t = 0; t < TABLES; t++) table_rows[t] = 0;
        if (PARAMS == "") $fatal(1, "boxhold_model: PARAMS names no parameter file");
        file = $fopen(PARAMS, "r");
        if (file == 0) $fatal(1, "boxhold_model: cannot open the parameter file '%s'", PARAMS);

        table_id = -1;
        count = 0;
        row = 0;
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            line = without_comment(line);
            if ($sscanf(line, "%s", word) != 1) continue;

            if (table_id >= 0) begin
                fields = $sscanf(line, "%f %f %s", x, y, extra);
                if (fields != 2)
                    $fatal(1, "boxhold_model: %s line %0d: table %s has %0d of its %0d rows, then '%s'",
                           PARAMS, number, name, row, count, trimmed(line));
                if (table_id != SKIPPED) begin
                    if (row > 0 && x <= table_x[table_id*ROWS + row - 1])
                        $fatal(1, "boxhold_model: %s line %0d: table %s does not rise in x", PARAMS, number, name);
                    table_x[table_id*ROWS + row] = x;
                    table_y[table_id*ROWS + row] = y;
                end
                row++;
                if (row == count) begin
                    if (table_id != SKIPPED) table_rows[table_id] = count;
                    table_id = -1;
                end
            end else if (word == "table") begin
                fields = $sscanf(line, "%s %s %d %s", word, name, count, extra);
                if (fields != 3 || count < 2)
                    $fatal(1, "boxhold_model: %s line %0d: '%s' is not 'table NAME N' with N of at least 2",
                           PARAMS, number, trimmed(line));
                table_id = table_index(name);
                if (count > ROWS)
                    $fatal(1, "boxhold_model: %s line %0d: table %s has %0d rows, at most %0d are read",
                           PARAMS, number, name, count, ROWS);
                if (table_id != SKIPPED && table_rows[table_id] > 0)
                    $fatal(1, "boxhold_model: %s line %0d: table %s is given twice", PARAMS, number, name);
                row = 0;
            end else begin
                fields = $sscanf(line, "%s %f %s", name, value, extra);
                if (fields != 2)
                    $fatal(1, "boxhold_model: %s line %0d: '%s' is not 'name value'", PARAMS, number, trimmed(line));
                index = scalar_index(name);
                if (index >= 0) set_scalar(index, value);
            end
        end
        $fclose(file);

        if (table_id >= 0)
            $fatal(1, "boxhold_model: %s ends inside table %s, after %0d of its %0d rows", PARAMS, name, row, count);
        for (int i = 0; i < REQUIRED_SCALARS; i++)
            if (!given[i]) $fatal(1, "boxhold_model: %s gives no scalar %s", PARAMS, scalar_name(i));
        for (int t = 0; t < REQUIRED; t++)
            if (table_rows[t] == 0) $fatal(1, "boxhold_model: %s gives no table %s", PARAMS, table_name(t));
        if (!(cs > 0 && rs >= 0 && beta > 0 && beta <= 1 && ugf > 0 && sr > 0 && tau_bias > 0 && t_start >= 0
              && noise_track >= 0 && noise_hold >= 0 && t_sample >= 0))
            $fatal(1, "boxhold_model: %s: a scalar is out of range (cs, ugf, sr, tau_bias above 0, beta up to 1, the rest at least 0)",
                   PARAMS);
        for (int i = 0; i < table_rows[RON]; i++)
            if (!(table_y[RON*ROWS + i] >= 0))
                $fatal(1, "boxhold_model: %s: table ron has a negative resistance", PARAMS);
    end

    // tables, linear between rows and flat past the ends; a table not given reads 0
    function automatic real lookup(input int table_id, input real x);
        int low, high, middle, base;
        if (table_rows[table_id] == 0) return 0.0;
        base = table_id * ROWS;
        low = 0;
        high = table_rows[table_id] - 1;
        if (x <= table_x[base]) return table_y[base];
        if (x >= table_x[base + high]) return table_y[base + high];
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (table_x[base + middle] <= x) low = middle;
            else high = middle;
        end
        return table_y[base + low] + (x - table_x[base + low])
               * (table_y[base + high] - table_y[base + low]) / (table_x[base + high] - table_x[base + low]);
    endfunction

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // track: dVc/dt = (Vin - Vc) / ((Rs + Ron(Vin)) Cs), exact over a step for an input linear in the step
    function automatic real plate_step(input real plate, input real from, input real to, input real dt);
        real slope, tau;
        slope = (to - from) / dt;
        tau = (rs + lookup(RON, to)) * cs;
        return to - slope * tau + (plate - from + slope * tau) * $exp(-dt / tau);
    endfunction

    task automatic advance_plates;
        real dt;
        dt = ($realtime - last_time) * 1.0e-9;
        if (dt > 0) begin
            plate_p = plate_step(plate_p, last_p, inp, dt);
            plate_n = plate_step(plate_n, last_n, inn, dt);
        end
        last_p = inp;
        last_n = inn;
        last_time = $realtime;
    endtask

    // hold: Vout = T(Vx) with Vout = Vs + Vx / beta, solved by bisection over the table
    function automatic real held_output(input real sampled);
        real low, high, middle;
        int last;
        last = TRANSFER*ROWS + table_rows[TRANSFER] - 1;
        low = table_x[TRANSFER*ROWS];
        high = table_x[last];
        if (lookup(TRANSFER, low) - low / beta <= sampled) return lookup(TRANSFER, low);
        if (lookup(TRANSFER, high) - high / beta >= sampled) return lookup(TRANSFER, high);
        repeat (80) begin
            middle = (low + high) / 2;
            if (lookup(TRANSFER, middle) - middle / beta > sampled) low = middle;
            else high = middle;
        end
        return lookup(TRANSFER, (low + high) / 2);
    endfunction

    // slewing at slew until slew tau is left, then settling with tau; every hold starts from 0
    function automatic real hold_wave(input real target, input real t);
        real size, sign, t_slew;
        if (slew <= 0) return 0.0;
        size = target < 0 ? -target : target;
        sign = target < 0 ? -1.0 : 1.0;
        t_slew = (size - slew * tau_hold) / slew;
        if (t_slew <= 0) return target * (1.0 - $exp(-t / tau_hold));
        if (t < t_slew) return sign * slew * t;
        return target - sign * slew * tau_hold * $exp(-(t - t_slew) / tau_hold);
    endfunction

    // bias: after t_start it follows its target with tau_bias
    function automatic real bias_now();
        real t;
        if (enable !== 1'b1) return 0.0;
        t = ($realtime - bias_time) * 1.0e-9;
        if (t <= 0) return bias_from;
        return bias_to + (bias_from - bias_to) * $exp(-t / tau_bias);
    endfunction

    function automatic real bias_target();
        return speed === 1'b1 ? 1.0 : 0.25;
    endfunction

    task automatic show(input real differential);
        outp = vcm + differential / 2;
        outn = vcm - differential / 2;
    endtask

    initial begin
        seed = SEED;
        step_ns = 1.0e9 / (2 * 20.0e6) / TRACK_STEPS;
        tracking = 0;
        bias_from = 0;
        bias_to = 0;
        bias_time = 0;
        rise_time = -1;
        plate_p = 0;
        plate_n = 0;
        #0 show(0.0);
    end

    always @(posedge enable) begin
        bias_from = 0;
        bias_to = bias_target();
        bias_time = $realtime + t_start * 1.0e9;
    end

    always @(negedge enable) show(0.0);

    always @(speed) begin
        if ($realtime >= bias_time) begin
            bias_from = bias_now();
            bias_time = $realtime;
        end
        bias_to = bias_target();
    end

    // track phase: outputs shorted to vcm, each plate starts from its own output
    always @(posedge clk) begin : track_phase
        disable hold_phase;
        plate_p = outp;
        plate_n = outn;
        last_p = inp;
        last_n = inn;
        last_time = $realtime;
        rise_time = $realtime;
        tracking = 1;
        show(0.0);
        forever begin
            #(step_ns);
            advance_plates();
        end
    end

    // sampling instant t_sample after CLK falls, then the hold
    always @(negedge clk) begin : hold_phase
        real sampled, level;
        if (t_sample > 0) #(t_sample * 1.0e9);
        if (tracking && clk === 1'b0) begin
            disable track_phase;
            advance_plates();
            tracking = 0;
            if (rise_time >= 0) step_ns = ($realtime - rise_time) / TRACK_STEPS;
            sampled = plate_p - plate_n;
            sampled = sampled + lookup(PEDESTAL, sampled);
            if (NOISE) sampled = sampled + noise_track * normal();
            goal = held_output(sampled) + lookup(SETTLE, sampled);
            if (NOISE) goal = goal + noise_hold * normal();
            level = bias_now();
            slew = sr * level;
            tau_hold = level > 0 ? 1.0 / (2 * PI * beta * ugf * level) : 1.0;
            hold_time = $realtime;
            show(0.0);
            if (enable === 1'b1 && level > 0)
                forever begin
                    #(step_ns);
                    if (enable === 1'b1) show(hold_wave(goal, ($realtime - hold_time) * 1.0e-9));
                end
        end
    end

endmodule
