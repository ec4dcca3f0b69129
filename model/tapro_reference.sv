`timescale 1ns / 1fs

// Reference of the model benches, a 50 MHz clock that may carry tones of phase modulation and
// phase steps
module tapro_reference (
    output logic refin
);

    real period_ns = 20.0;
    int file = 0;
    real modulation_hz = 0.0;
    real amplitude_ns = 0.0;
    int segment_left = 0;
    real angle = 0.0;
    int steps = 0;
    int step_cycle = -1;
    real step_ns = 0.0;

    initial refin = 1'b0;

    task automatic open_modulation(string path);
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tapro_reference: cannot open %s", path);
    endtask

    // next segment, a line of "frequency_hz amplitude_s cycles"
    function automatic void next_segment();
        real hz, amplitude_s;
        int cycles, fields;
        modulation_hz = 0.0;
        amplitude_ns = 0.0;
        segment_left = -1;
        if (file == 0 || $feof(file)) return;
        fields = $fscanf(file, "%f %f %d\n", hz, amplitude_s, cycles);
        if (fields == 3) begin
            modulation_hz = hz;
            amplitude_ns = amplitude_s * 1.0e9;
            segment_left = cycles;
        end else if (fields > 0) begin
            $fatal(1, "tapro_reference: unreadable modulation segment");
        end
    endfunction

    task automatic open_steps(string path);
        steps = $fopen(path, "r");
        if (steps == 0) $fatal(1, "tapro_reference: cannot open %s", path);
        next_step();
    endtask

    // next phase step, a line of "cycle shift_s", in rising cycle order
    function automatic void next_step();
        real shift_s;
        int cycle, fields;
        step_cycle = -1;
        if (steps == 0 || $feof(steps)) return;
        fields = $fscanf(steps, "%d %f\n", cycle, shift_s);
        if (fields == 2) begin
            step_cycle = cycle;
            step_ns = shift_s * 1.0e9;
        end else if (fields > 0) begin
            $fatal(1, "tapro_reference: unreadable phase step");
        end
    endfunction

    // Edge k lies at first + k T + A sin(angle), where the angle advances by 2 pi f T a cycle
    // and carries on across segments, so a change of frequency leaves no phase step. A phase
    // step shifts edge k and every later edge by its shift, later for a positive one.
    task automatic run(real first_ns, int cycles);
        real base, rising, offset, now_ns;
        int last_cycle;
        base = first_ns;
        if (file != 0) next_segment();
        last_cycle = -1;
        for (int k = 0; k < cycles; k++) begin
            if (segment_left == 0) next_segment();
            while (step_cycle >= 0 && step_cycle <= k) begin
                if (step_cycle <= last_cycle) $fatal(1, "tapro_reference: phase steps out of order");
                base += step_ns;
                last_cycle = step_cycle;
                next_step();
            end
            offset = amplitude_ns * $sin(angle);
            rising = base + offset;
            now_ns = $realtime;
            if (rising < now_ns) $fatal(1, "tapro_reference: edge %0d falls in the past", k);
            #(rising - now_ns) refin = 1'b1;
            #(period_ns / 2.0) refin = 1'b0;
            base += period_ns;
            angle += 2.0 * 3.141592653589793 * modulation_hz * period_ns * 1.0e-9;
            if (segment_left > 0) segment_left--;
        end
    endtask

endmodule
