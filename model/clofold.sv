// clofold: real-number model of the four-phase interpolating current-steering DAC.
//
// P sub-DACs of B binary bits each steer their group currents between IOUTP and IOUTN. The clock
// generator's phases follow the CLK96 rising edges after RST_N rises: the first starts a sample, and
// sub-DAC p captures D at phase_edge[p] after it. A group's share of its current then moves to the
// new side exponentially with its bit's time constant, starting cell_delay[b] after the capture, and
// every toggled switch pair adds its glitch charge (glitch_on or glitch_off, signed as seen on
// IOUTP - IOUTN) with the same time constant. Full scale is full_scale_per_volt * VREF times the trim
// factor. The outputs are exact means of the currents between two rising edges of strobe: a record
// read on 16 windows a sample differs from the continuous waveform's spectrum by at most 0.05 dB at
// the first image.
//
// Power-down: while PD is high the outputs carry no current and the clock generator does not count
// (the macro gates CLK96 inside clk_gen); the switches keep their last code. The wake transient is
// not modelled: the currents return at full scale the instant PD falls, where the macro's bias
// takes its start-up time (the startup bench's figure) to settle.

`timescale 1ns / 1fs

module clofold #(
    parameter int P = 4,
    parameter int B = 8
) (
    input  logic         clk96,
    input  logic         rst_n,
    input  logic         pd,
    input  logic [B-1:0] d,
    input  logic [4:0]   trim,
    input  real          vref,
    input  logic         strobe,
    output real          ioutp,
    output real          ioutn
);

    // parameters, from the file named by +clofold_params
    real full_scale_per_volt;
    real trim_step;
    real trim_reset;
    real weight[P][B];
    real phase_edge[P];
    real cell_delay[B];
    real settle_tau[B];
    real pairs[B];
    real glitch_on;
    real glitch_off;

    // trajectory of each group's share of its current on IOUTP: from start to target from
    // change_time on; the one before it still holds until change_time
    real start[P][B], target[P][B], change_time[P][B], glitch[P][B];
    real old_start[P][B], old_target[P][B], old_time[P][B], old_glitch[P][B];

    // a sample is four CLK96 periods whatever the number of phases
    localparam int EDGES = 4;
    int phase_count;
    event sample_start;
    real last_strobe;

    // the strobe window's stretches with PD low: charge on IOUTP and at full scale (A*ns) of those
    // that ended when PD rose, and the start of the present one; window_pd: PD high at some time
    // in the window
    real held_p, held_full, run_from;
    logic window_pd;

    function automatic real read_value(input string text, input string name);
        real value;
        if ($sscanf(text, "%f", value) != 1) $fatal(1, "clofold: %s = '%s' is not a number", name, text);
        return value;
    endfunction

    task automatic read_parameters();
        string path, name, text, line;
        int file, count, seen;
        if (!$value$plusargs("clofold_params=%s", path)) $fatal(1, "clofold: no +clofold_params=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "clofold: cannot open %s", path);
        seen = 0;
        while ($fgets(line, file) > 0) begin
            if ($sscanf(line, "%s", name) != 1 || name[0] == "#") continue;
            count = $sscanf(line, "%s %s", name, text);
            if (count != 2) $fatal(1, "clofold: %s: unreadable line '%s'", path, line);
            seen++;
            case (name)
                "full_scale_per_volt": full_scale_per_volt = read_value(text, name);
                "trim_step":           trim_step = read_value(text, name);
                "trim_reset":          trim_reset = read_value(text, name);
                "glitch_on":           glitch_on = read_value(text, name);
                "glitch_off":          glitch_off = read_value(text, name);
                default: begin
                    automatic bit known = 0;
                    for (int b = 0; b < B; b++) begin
                        if (name == $sformatf("cell_delay_%0d", b)) begin cell_delay[b] = read_value(text, name); known = 1; end
                        if (name == $sformatf("settle_tau_%0d", b)) begin settle_tau[b] = read_value(text, name); known = 1; end
                        if (name == $sformatf("pairs_%0d", b)) begin pairs[b] = read_value(text, name); known = 1; end
                        for (int p = 0; p < P; p++)
                            if (name == $sformatf("weight_%0d_%0d", p, b)) begin weight[p][b] = read_value(text, name); known = 1; end
                    end
                    for (int p = 0; p < P; p++)
                        if (name == $sformatf("phase_edge_%0d", p)) begin phase_edge[p] = read_value(text, name); known = 1; end
                    if (!known) $fatal(1, "clofold: %s: unknown parameter %s", path, name);
                end
            endcase
        end
        $fclose(file);
        if (seen != 5 + 3 * B + P * B + P) $fatal(1, "clofold: %s holds %0d parameters, expected %0d", path, seen, 5 + 3 * B + P * B + P);
    endtask

    // full scale in amperes
    function automatic real full_scale();
        return full_scale_per_volt * vref * (1.0 + trim_step * (real'(trim) - trim_reset));
    endfunction

    // integral over [t0, t1] (t0 >= time) of a share moving from a to z with time constant tau
    // from time on, plus a glitch charge q leaving with the same time constant
    function automatic real share_integral(real a, real z, real time_ns, real tau, real q, real t0, real t1);
        real e0, e1;
        if (t1 <= t0) return 0.0;
        e0 = $exp(-(t0 - time_ns) / tau);
        e1 = $exp(-(t1 - time_ns) / tau);
        return z * (t1 - t0) + (a - z) * tau * (e0 - e1) + q * (e0 - e1);
    endfunction

    // share on IOUTP at time t of a trajectory
    function automatic real share_at(real a, real z, real time_ns, real tau, real t);
        if (t <= time_ns) return a;
        return z + (a - z) * $exp(-(t - time_ns) / tau);
    endfunction

    initial begin
        read_parameters();
        for (int p = 0; p < P; p++)
            for (int b = 0; b < B; b++) begin
                start[p][b] = 0.0; target[p][b] = 0.0; change_time[p][b] = 0.0; glitch[p][b] = 0.0;
                old_start[p][b] = 0.0; old_target[p][b] = 0.0; old_time[p][b] = 0.0; old_glitch[p][b] = 0.0;
            end
        phase_count = 0;
        last_strobe = 0.0;
        held_p = 0.0;
        held_full = 0.0;
        run_from = 0.0;
        window_pd = 1'b0;
        ioutp = 0.0;
        ioutn = 0.0;
    end

    // clock generator: a sample starts on every fourth CLK96 rising edge after reset; PD gates CLK96
    always @(posedge clk96 or negedge rst_n) begin
        if (!rst_n) phase_count <= 0;
        else if (!pd) begin
            if (phase_count == 0) ->sample_start;
            phase_count <= (phase_count + 1) % EDGES;
        end
    end

    // sub-DAC p: capture on its phase edge, then each changed bit moves after its cell delay
    for (genvar p = 0; p < P; p++) begin : sub_dac
        always @(sample_start) begin
            real now, begins;
            #(phase_edge[p] * 1e9);
            now = $realtime;
            for (int b = 0; b < B; b++) begin
                real level;
                level = d[b] ? 1.0 : 0.0;
                if (level != target[p][b]) begin
                    begins = now + cell_delay[b] * 1e9;
                    old_start[p][b] = start[p][b];
                    old_target[p][b] = target[p][b];
                    old_time[p][b] = change_time[p][b];
                    old_glitch[p][b] = glitch[p][b];
                    start[p][b] = share_at(old_start[p][b], old_target[p][b], old_time[p][b], settle_tau[b] * 1e9, begins);
                    target[p][b] = level;
                    change_time[p][b] = begins;
                    // charge in A*ns on IOUTP - IOUTN, split between the two outputs
                    glitch[p][b] = pairs[b] * (level > 0.5 ? glitch_on : glitch_off) * 1e9;
                end
            end
        end
    end

    // charge on IOUTP over [t0, t1] in A*ns, t0 no earlier than the last strobe: each group's old
    // trajectory up to its change, the new one after it
    function automatic real charge_p(real t0, real t1);
        real area, charge, tau;
        area = 0.0;
        charge = 0.0;
        for (int p = 0; p < P; p++)
            for (int b = 0; b < B; b++) begin
                tau = settle_tau[b] * 1e9;
                if (change_time[p][b] > t0) begin
                    area += weight[p][b] * share_integral(old_start[p][b], old_target[p][b], old_time[p][b], tau, 0.0,
                                                          t0, (change_time[p][b] < t1) ? change_time[p][b] : t1);
                    charge += old_glitch[p][b] * share_integral(0.0, 0.0, old_time[p][b], tau, 1.0,
                                                                t0, (change_time[p][b] < t1) ? change_time[p][b] : t1);
                end
                begin
                    real from;
                    from = (change_time[p][b] > t0) ? change_time[p][b] : t0;
                    area += weight[p][b] * share_integral(start[p][b], target[p][b], change_time[p][b], tau, 0.0, from, t1);
                    charge += glitch[p][b] * share_integral(0.0, 0.0, change_time[p][b], tau, 1.0, from, t1);
                end
            end
        return full_scale() * area + 0.5 * charge;
    endfunction

    // power-down: the stretch with PD low ends; the next starts when PD falls
    always @(posedge pd) begin
        held_p += charge_p(run_from, $realtime);
        held_full += full_scale() * ($realtime - run_from);
        window_pd = 1'b1;
    end
    always @(negedge pd) run_from = $realtime;

    // outputs: mean currents since the last strobe, none while PD is high
    always @(posedge strobe) begin
        real t0, t1, q, full;
        t0 = last_strobe;
        t1 = $realtime;
        if (t1 > t0) begin
            if (!window_pd) begin
                // PD low through the window
                q = charge_p(t0, t1);
                ioutp = q / (t1 - t0);
                ioutn = full_scale() - q / (t1 - t0);
            end else begin
                q = held_p;
                full = held_full;
                if (!pd) begin
                    q += charge_p(run_from, t1);
                    full += full_scale() * (t1 - run_from);
                end
                ioutp = q / (t1 - t0);
                ioutn = (full - q) / (t1 - t0);
            end
        end
        last_strobe = t1;
        run_from = t1;
        held_p = 0.0;
        held_full = 0.0;
        window_pd = pd;
    end

endmodule
