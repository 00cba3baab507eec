// Hesper-Trim channel model
`timescale 1ns / 1ps

// Parameters, read from the file named by +model_params=PATH, each one also
// settable by a plusarg of its own name (+offset_v=-0.012)
//
//   Name                       Unit  Meaning
//   transimpedance_ohm         ohm   photocurrent to load difference at DC
//   input_pole_ns              ns    input pole, 320 pF times the loop the photocurrent sees
//   mirror_pole_ns             ns    mirror pole of the timing and energy copies
//   cascode_pole_ns            ns    pole between the timing copy and the loads
//   load_pole_ns               ns    pole of the load pair
//   load_limit_v               V     highest load difference a pulse reaches
//   offset_v                   V     quiet load difference at code 32, threshold off, comparator offset included
//   lsb_v                      V     load difference per code step
//   threshold_v                V     load difference taken away by the threshold current
//   hysteresis_v               V     trip lowered while trig and hyst_en are high
//   comparator_pole_ns         ns    pole of the comparator's input stage
//   comparator_exponent        1     power of the overdrive that the comparator integrates
//   comparator_area            V^exponent ns
//                                    integral of that power that turns the comparator
//   comparator_delay_ns        ns    delay from the turn to the trig edge
//   reset_level_v              V     vint while int_rst is high
//   pedestal_v                 V     vint step of a quiet gate of gate_ns
//   gate_ns                    ns    gate length of the energy table runs
//   integrator_gain_v_per_c    V/C   best-line slope of the energy table, used beyond its ends
//   swing_low_v                V     lowest vint
//   energy_points              1     entries of the energy table, 2 to 32
//   energy_charge_K_c          C     pulse charge, entry K (1 up)
//   energy_step_K_v            V     vint step at that charge, pedestal taken off

module hesper_trim_model (
    input  logic [5:0] trim,
    input  logic       thr_en,
    input  logic       hyst_en,
    input  logic       cmp_rst,
    input  logic       int_gate,
    input  logic       int_rst,
    output logic       trig
);
    real load_difference;   // comparator input, tim_c - tim_a, V
    real vint;              // integrator output, V

    // Evaluation steps in ns. The fine step with the turn placed inside it
    // keeps the trig edge within 3 ps of a much finer integration; the coarse
    // step is taken only while the load difference is far from the trip.
    localparam real STEP_NS = 0.01;
    localparam real COARSE_NS = 0.2;
    localparam real NEAR_V = 0.001;
    localparam int MAX_ENTRIES = 96;
    localparam int MAX_CHARGES = 32;

    // Parameter file
    string file_names[0:MAX_ENTRIES-1];
    real file_values[0:MAX_ENTRIES-1];
    int file_count = 0;

    real transimpedance_ohm, input_pole_ns, mirror_pole_ns, cascode_pole_ns, load_pole_ns, load_limit_v;
    real offset_v, lsb_v, threshold_v, hysteresis_v;
    real comparator_pole_ns, comparator_area, comparator_exponent, comparator_delay_ns;
    real reset_level_v, pedestal_v, gate_ns, integrator_gain_v_per_c, swing_low_v;
    int energy_points;
    real energy_charge_c[1:MAX_CHARGES];
    real energy_step_v[1:MAX_CHARGES];

    // State
    real photo_slow = 0.0, photo_fast = 0.0;   // the two exponential terms of the photocurrent, A
    real input_node = 0.0, mirror_node = 0.0;  // current after the input and mirror poles, A
    real cascode_node = 0.0;                   // timing copy after its cascode pole, A
    real gate_charge = 0.0, gate_open_ns = 0.0;
    real last_ns = 0.0;
    bit ready = 0;
    bit decided = 0;            // comparator state ahead of its delay
    real drive = 0.0;           // overdrive integral, held within the area either side
    real sensed = 0.0;          // load difference after the comparator's input pole, V
    int epoch = 0;              // bumped by cmp_rst to drop edges in flight
    real last_edge_ns = 0.0;
    real last_slope = 0.0;

    // Inputs as they were at the last evaluation, which hold over the step
    // that ends with a change
    real static_before = 0.0;
    bit gate_before = 0, integrator_reset_before = 1, comparator_reset_before = 1;
    event wake;

    function automatic bit known(input string name);
        foreach (file_names[i])
            if (i < file_count && file_names[i] == name) return 1;
        return 0;
    endfunction

    function automatic real parameter_value(input string name);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) return value;
        for (int i = 0; i < file_count; i++)
            if (file_names[i] == name) return file_values[i];
        $fatal(1, "hesper_trim_model: parameter %s is missing", name);
        return 0.0;
    endfunction

    function automatic bit expected(input string name);
        string fixed[0:19] = '{"transimpedance_ohm", "input_pole_ns", "mirror_pole_ns", "cascode_pole_ns",
            "load_pole_ns", "load_limit_v", "offset_v", "lsb_v", "threshold_v", "hysteresis_v",
            "comparator_pole_ns", "comparator_area", "comparator_exponent", "comparator_delay_ns", "reset_level_v", "pedestal_v", "gate_ns",
            "integrator_gain_v_per_c", "swing_low_v", "energy_points"};
        foreach (fixed[i])
            if (fixed[i] == name) return 1;
        for (int k = 1; k <= MAX_CHARGES; k++)
            if (name == $sformatf("energy_charge_%0d_c", k) || name == $sformatf("energy_step_%0d_v", k))
                return 1;
        return 0;
    endfunction

    // Read the file: one name and value a line, # starts a comment
    task automatic read_file();
        string path, line, name, extra;
        real value;
        int handle, fields, number = 0;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "hesper_trim_model: no +model_params=PATH given");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "hesper_trim_model: cannot open %s", path);
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            name = "";
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields <= 0 || name == "") continue;
            if (fields != 2)
                $fatal(1, "hesper_trim_model: %s line %0d is garbled: %s", path, number, line);
            if (!expected(name))
                $fatal(1, "hesper_trim_model: %s line %0d names no parameter: %s", path, number, name);
            if (known(name))
                $fatal(1, "hesper_trim_model: %s line %0d repeats %s", path, number, name);
            if (file_count == MAX_ENTRIES)
                $fatal(1, "hesper_trim_model: %s has more than %0d entries", path, MAX_ENTRIES);
            file_names[file_count] = name;
            file_values[file_count] = value;
            file_count++;
        end
        $fclose(handle);
    endtask

    task automatic read_parameters();
        read_file();
        transimpedance_ohm = parameter_value("transimpedance_ohm");
        input_pole_ns = parameter_value("input_pole_ns");
        mirror_pole_ns = parameter_value("mirror_pole_ns");
        cascode_pole_ns = parameter_value("cascode_pole_ns");
        load_pole_ns = parameter_value("load_pole_ns");
        load_limit_v = parameter_value("load_limit_v");
        offset_v = parameter_value("offset_v");
        lsb_v = parameter_value("lsb_v");
        threshold_v = parameter_value("threshold_v");
        hysteresis_v = parameter_value("hysteresis_v");
        comparator_pole_ns = parameter_value("comparator_pole_ns");
        comparator_area = parameter_value("comparator_area");
        comparator_exponent = parameter_value("comparator_exponent");
        comparator_delay_ns = parameter_value("comparator_delay_ns");
        reset_level_v = parameter_value("reset_level_v");
        pedestal_v = parameter_value("pedestal_v");
        gate_ns = parameter_value("gate_ns");
        integrator_gain_v_per_c = parameter_value("integrator_gain_v_per_c");
        swing_low_v = parameter_value("swing_low_v");

        energy_points = int'(parameter_value("energy_points"));
        if (energy_points < 2 || energy_points > MAX_CHARGES)
            $fatal(1, "hesper_trim_model: energy_points %0d is outside 2 to %0d", energy_points, MAX_CHARGES);
        for (int k = 1; k <= energy_points; k++) begin
            energy_charge_c[k] = parameter_value($sformatf("energy_charge_%0d_c", k));
            energy_step_v[k] = parameter_value($sformatf("energy_step_%0d_v", k));
            if (energy_charge_c[k] <= 0.0 || (k > 1 && energy_charge_c[k] <= energy_charge_c[k-1]))
                $fatal(1, "hesper_trim_model: energy charges must be positive and rising (entry %0d)", k);
        end

        if (input_pole_ns <= 0.0 || mirror_pole_ns <= 0.0 || cascode_pole_ns <= 0.0 || load_pole_ns <= 0.0
                || gate_ns <= 0.0)
            $fatal(1, "hesper_trim_model: poles and gate length must be positive");
        if (comparator_area < 0.0 || comparator_delay_ns < 0.0 || comparator_exponent <= 0.0
                || comparator_pole_ns < 0.0)
            $fatal(1, "hesper_trim_model: comparator area, exponent or delay out of range");
    endtask

    // One pole driven by an input that moves linearly over the step, solved
    // exactly, so a step much longer than the pole still settles right
    function automatic real follow(input real state, input real from, input real to, input real dt,
                                   input real pole_ns);
        real lag;
        lag = (to - from) * pole_ns / dt;
        return to - lag + (state - from + lag) * $exp(-dt / pole_ns);
    endfunction

    // Quiet load difference set by the code and the threshold current
    function automatic real static_level();
        return offset_v + lsb_v * (real'(trim) - 32.0) - (thr_en === 1'b1 ? threshold_v : 0.0);
    endfunction

    function automatic real trip();
        return (trig === 1'b1 && hyst_en === 1'b1) ? -hysteresis_v : 0.0;
    endfunction

    // Integral over the first part (ns) of a step of the signed overdrive
    // to the exponent, the overdrive moving linearly from first to last over
    // the step of dt; |x|^(q+1)/(q+1) is the antiderivative on both sides of
    // zero
    function automatic real overdrive_integral(input real first, input real last, input real dt,
                                               input real part);
        real reached, q;
        q = comparator_exponent;
        if (last - first < 1e-12 && first - last < 1e-12)
            return part * (first < 0.0 ? -1.0 : 1.0) * ((first < 0.0 ? -first : first) ** q);
        reached = first + (last - first) * part / dt;
        return ((reached < 0.0 ? -reached : reached) ** (q + 1.0) - (first < 0.0 ? -first : first) ** (q + 1.0))
               / (q + 1.0) / ((last - first) / dt);
    endfunction

    // Time into the step at which the state reaches zero
    function automatic real turn_part(input real first, input real last, input real dt);
        real low, high, middle;
        low = 0.0;
        high = dt;
        repeat (40) begin
            middle = 0.5 * (low + high);
            if ((drive + overdrive_integral(first, last, dt, middle) > 0.0) == (drive < 0.0))
                high = middle;
            else
                low = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // Energy table: zero at no charge, the gain beyond the last entry
    function automatic real energy_step(input real charge_c);
        real f;
        if (charge_c <= 0.0) return 0.0;
        if (charge_c <= energy_charge_c[1]) return energy_step_v[1] * charge_c / energy_charge_c[1];
        for (int k = 1; k < energy_points; k++)
            if (charge_c <= energy_charge_c[k+1]) begin
                f = (charge_c - energy_charge_c[k]) / (energy_charge_c[k+1] - energy_charge_c[k]);
                return energy_step_v[k] + f * (energy_step_v[k+1] - energy_step_v[k]);
            end
        return energy_step_v[energy_points] - integrator_gain_v_per_c * (charge_c - energy_charge_c[energy_points]);
    endfunction

    // Move the trig output after the comparator delay
    task automatic schedule_edge(input bit value, input real turn_ns);
        real edge_ns;
        int my_epoch;
        edge_ns = turn_ns + comparator_delay_ns;
        if (edge_ns < last_edge_ns) edge_ns = last_edge_ns;
        if (edge_ns < $realtime) edge_ns = $realtime;
        last_edge_ns = edge_ns;
        my_epoch = epoch;
        fork
            begin
                #(edge_ns - $realtime);
                if (my_epoch == epoch && cmp_rst !== 1'b1) begin
                    trig = value;
                    ->wake;
                end
            end
        join_none
    endtask

    // Advance every state from the last evaluation to now
    task automatic advance();
        real dt, current_old, current, input_old, mirror_old, cascode_old, previous, load_old;
        real turn_ns, area;
        if (!ready) return;
        dt = $realtime - last_ns;
        previous = sensed;
        load_old = load_difference;
        if (dt > 0.0) begin
            // Photocurrent at both ends of the step
            current_old = photo_slow - photo_fast;
            photo_slow = photo_slow * $exp(-dt / 38.0);
            photo_fast = photo_fast * $exp(-dt / 7.0);
            current = photo_slow - photo_fast;

            // Input, mirror, cascode and load poles in cascade
            input_old = input_node;
            input_node = follow(input_node, current_old, current, dt, input_pole_ns);
            mirror_old = mirror_node;
            mirror_node = follow(mirror_node, input_old, input_node, dt, mirror_pole_ns);
            cascode_old = cascode_node;
            cascode_node = follow(cascode_node, mirror_old, mirror_node, dt, cascode_pole_ns);
            load_difference = follow(load_difference, transimpedance_ohm * cascode_old + static_before,
                                     transimpedance_ohm * cascode_node + static_before, dt, load_pole_ns);
            if (load_difference > load_limit_v) load_difference = load_limit_v;
            sensed = comparator_pole_ns > 0.0
                ? follow(sensed, load_old, load_difference, dt, comparator_pole_ns) : load_difference;

            // Integrator
            if (integrator_reset_before) begin
                gate_charge = 0.0;
                gate_open_ns = 0.0;
                vint = reset_level_v;
            end else if (gate_before) begin
                gate_charge += 0.5 * (mirror_old + mirror_node) * dt * 1e-9;
                gate_open_ns += dt;
                vint = reset_level_v + pedestal_v * gate_open_ns / gate_ns + energy_step(gate_charge);
                if (vint < swing_low_v) vint = swing_low_v;
            end
            last_slope = (sensed - previous) / dt;
        end

        // Comparator: the overdrive integral turns it, placed inside the step
        if (comparator_reset_before || cmp_rst === 1'b1) begin
            decided = 0;
            drive = -comparator_area;
        end else if (comparator_area == 0.0) begin
            if (!decided && sensed > trip()) begin
                decided = 1;
                turn_ns = previous < trip() && sensed != previous
                    ? last_ns + dt * (trip() - previous) / (sensed - previous) : $realtime;
                schedule_edge(1'b1, turn_ns);
            end else if (decided && sensed <= trip()) begin
                decided = 0;
                turn_ns = previous > trip() && sensed != previous
                    ? last_ns + dt * (trip() - previous) / (sensed - previous) : $realtime;
                schedule_edge(1'b0, turn_ns);
            end
        end else if (dt > 0.0) begin
            area = overdrive_integral(previous - trip(), sensed - trip(), dt, dt);
            if (!decided && drive + area > 0.0) begin
                decided = 1;
                schedule_edge(1'b1, last_ns + turn_part(previous - trip(), sensed - trip(), dt));
            end else if (decided && drive + area < 0.0) begin
                decided = 0;
                schedule_edge(1'b0, last_ns + turn_part(previous - trip(), sensed - trip(), dt));
            end
            drive += area;
            if (drive > comparator_area) drive = comparator_area;
            if (drive < -comparator_area) drive = -comparator_area;
        end

        // Take the inputs of the next step
        if (int_rst === 1'b1) begin
            gate_charge = 0.0;
            gate_open_ns = 0.0;
            vint = reset_level_v;
        end
        static_before = static_level();
        gate_before = int_gate === 1'b1;
        integrator_reset_before = int_rst === 1'b1;
        comparator_reset_before = cmp_rst === 1'b1;
        last_ns = $realtime;
    endtask

    // Nothing left to evaluate: no photocurrent, every pole settled, gate shut
    function automatic bit settled();
        return photo_slow < 1e-9 && input_node < 1e-9 && input_node > -1e-9
            && mirror_node < 1e-9 && mirror_node > -1e-9
            && cascode_node < 1e-9 && cascode_node > -1e-9
            && (load_difference - static_level() < 1e-7) && (load_difference - static_level() > -1e-7)
            && (sensed - load_difference < 1e-7) && (sensed - load_difference > -1e-7)
            && int_gate !== 1'b1;
    endfunction

    // Fine steps while the photocurrent rises, a crossing may come within four
    // coarse steps, or the comparator is turning
    function automatic bit near_trip();
        real margin, reach;
        margin = sensed - trip();
        if (margin < 0.0) margin = -margin;
        reach = (last_slope < 0.0 ? -last_slope : last_slope) * 4.0 * COARSE_NS;
        return photo_fast / 7.0 > photo_slow / 38.0 || margin < NEAR_V + reach
            || (!decided && sensed > trip()) || (decided && sensed <= trip());
    endfunction

    // Step to take: shortened ahead of a turn so that the turn is found before
    // its edge is due, since the delay after it can be shorter than a step
    function automatic real next_step();
        real rate, remaining;
        if (!near_trip()) return COARSE_NS;
        if (comparator_area == 0.0 || cmp_rst === 1'b1) return STEP_NS;
        rate = overdrive_integral(sensed - trip(), sensed - trip(), 1.0, 1.0);
        if (!decided && rate > 0.0) remaining = -drive / rate;
        else if (decided && rate < 0.0) remaining = drive / -rate;
        else return STEP_NS;
        remaining += 0.5 * comparator_delay_ns;
        if (remaining < 0.001) return 0.001;
        return remaining < STEP_NS ? remaining : STEP_NS;
    endfunction

    task automatic pulse(input real charge_pc);
        advance();
        photo_slow += charge_pc * 1e-12 / 31e-9;
        photo_fast += charge_pc * 1e-12 / 31e-9;
        ->wake;
    endtask

    initial begin
        trig = 1'b0;
        vint = 0.0;
        read_parameters();
        load_difference = static_level();
        sensed = load_difference;
        static_before = load_difference;
        gate_before = int_gate === 1'b1;
        integrator_reset_before = int_rst === 1'b1;
        comparator_reset_before = cmp_rst === 1'b1;
        vint = reset_level_v;
        last_ns = $realtime;
        ready = 1;
    end

    // Inputs take effect from their change
    always @(trim or thr_en or hyst_en or int_gate or int_rst) begin
        advance();
        ->wake;
    end

    always @(cmp_rst) begin
        advance();
        if (cmp_rst === 1'b1) begin
            epoch++;
            decided = 0;
            drive = -comparator_area;
            trig = 1'b0;
        end
        ->wake;
    end

    // Fixed step while anything moves, asleep while the channel is quiet
    initial begin
        wait (ready);
        forever begin
            if (settled() && !(decided == 0 && sensed > trip() && cmp_rst !== 1'b1)
                    && !(decided == 1 && sensed <= trip()))
                @(wake);
            else
                #(next_step());
            advance();
        end
    end
endmodule
