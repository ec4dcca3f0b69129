`timescale 1ns / 1fs

// Reference of the model benches, a 50 MHz clock that may carry tones of phase modulation
module tapro_reference (
    output logic refin
);

    real period_ns = 20.0;
    int file = 0;
    real modulation_hz = 0.0;
    real amplitude_ns = 0.0;
    int segment_left = 0;
    real angle = 0.0;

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

    // Edge k lies at first + k T + A sin(angle), where the angle advances by 2 pi f T a cycle
    // and carries on across segments, so a change of frequency leaves no phase step.
    task automatic run(real first_ns, int cycles);
        real base, rising, offset, now_ns;
        base = first_ns;
        if (file != 0) next_segment();
        for (int k = 0; k < cycles; k++) begin
            if (segment_left == 0) next_segment();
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
