// Real-number model of the sigvtm loop, one step per CLK cycle.
// Each cycle the RCK lead e gains the clock period and loses the ring's own period at VRAIL and the two
// feedback passes, the RING-high pass with last cycle's code and the RING-low pass with this cycle's.
// The code is the number of thresholds that RCK beat, and every parameter comes from a file that
// benches/model.py writes from block runs at one corner (+params=FILE, jitter seeded by +seed=N).

`timescale 1ps / 1fs

module sigvtm_model #(
    parameter int MAX_POINTS = 256,
    parameter int MAX_CODES  = 64
) (
    input  logic       clk,
    input  real        vrail,
    output logic [5:0] code,
    output logic       held
);

    // parameters from the file
    real period_ps;
    int  points;
    real ring_volts [0:MAX_POINTS-1];
    real ring_ps    [0:MAX_POINTS-1];
    int  codes;
    // a pass is named by the RING edge that ends it, so a_rise starts on RING's fall
    real a_rise [0:MAX_CODES-1];
    real a_fall [0:MAX_CODES-1];
    real threshold_ps [1:MAX_CODES-1];
    real jitter_ps;

    string path;

    // loop state
    real e;
    int  last;
    int  seed;
    real e_low, e_high;

    // file reading
    task automatic expect_tag(input int fd, input logic [8*32-1:0] name);
        logic [8*32-1:0] tag;
        if ($fscanf(fd, "%s", tag) != 1 || tag != name) begin
            $display("sigvtm_model: expected '%0s' in the parameter file", name);
            $fatal(1);
        end
    endtask

    task automatic read_real(input int fd, output real value, input logic [8*32-1:0] what);
        if ($fscanf(fd, "%f", value) != 1) begin
            $display("sigvtm_model: %0s is missing or not a number", what);
            $fatal(1);
        end
    endtask

    task automatic read_int(input int fd, output int value, input logic [8*32-1:0] what);
        if ($fscanf(fd, "%d", value) != 1) begin
            $display("sigvtm_model: %0s is missing or not a number", what);
            $fatal(1);
        end
    endtask

    task automatic load();
        int fd, index;
        real first, second;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("sigvtm_model: cannot open %0s", path);
            $fatal(1);
        end

        expect_tag(fd, "sigvtm_model_params");
        expect_tag(fd, "period_ps");
        read_real(fd, period_ps, "period_ps");

        expect_tag(fd, "ring");
        read_int(fd, points, "ring point count");
        if (points < 2 || points > MAX_POINTS) begin
            $display("sigvtm_model: %0d ring points, 2 to %0d allowed", points, MAX_POINTS);
            $fatal(1);
        end
        for (int i = 0; i < points; i++) begin
            read_real(fd, first, "ring volts");
            read_real(fd, second, "ring period");
            ring_volts[i] = first;
            ring_ps[i] = second;
            if (i > 0 && ring_volts[i] <= ring_volts[i-1]) begin
                $display("sigvtm_model: ring volts must rise, point %0d", i);
                $fatal(1);
            end
        end

        expect_tag(fd, "feedback");
        read_int(fd, codes, "code count");
        if (codes < 2 || codes > MAX_CODES) begin
            $display("sigvtm_model: %0d codes, 2 to %0d allowed", codes, MAX_CODES);
            $fatal(1);
        end
        for (int n = 0; n < codes; n++) begin
            read_int(fd, index, "code");
            if (index != n) begin
                $display("sigvtm_model: feedback row %0d is numbered %0d", n, index);
                $fatal(1);
            end
            read_real(fd, first, "a_rise");
            read_real(fd, second, "a_fall");
            a_rise[n] = first;
            a_fall[n] = second;
        end

        expect_tag(fd, "thresholds");
        read_int(fd, index, "threshold count");
        if (index != codes - 1) begin
            $display("sigvtm_model: %0d thresholds for %0d codes", index, codes);
            $fatal(1);
        end
        for (int n = 1; n < codes; n++) begin
            read_int(fd, index, "threshold");
            if (index != n) begin
                $display("sigvtm_model: threshold row %0d is numbered %0d", n, index);
                $fatal(1);
            end
            read_real(fd, first, "threshold time");
            threshold_ps[n] = first;
        end

        expect_tag(fd, "jitter_ps");
        read_real(fd, jitter_ps, "jitter_ps");
        expect_tag(fd, "end");
        $fclose(fd);
    endtask

    // ring period at VRAIL, linear between table points and held beyond the ends
    function automatic real ring(input real v);
        int i;
        if (v <= ring_volts[0])
            return ring_ps[0];
        if (v >= ring_volts[points-1])
            return ring_ps[points-1];
        i = 0;
        while (ring_volts[i+1] < v)
            i++;
        return ring_ps[i] + (ring_ps[i+1] - ring_ps[i]) * (v - ring_volts[i]) / (ring_volts[i+1] - ring_volts[i]);
    endfunction

    // thresholds below e, that is, not yet reached when RCK rises
    function automatic int count(input real lead);
        int d;
        d = 0;
        for (int n = 1; n < codes; n++)
            if (-threshold_ps[n] < lead)
                d++;
        return d;
    endfunction

    function automatic real jitter();
        if (jitter_ps <= 0.0)
            return 0.0;
        return jitter_ps * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    initial begin
        if (!$value$plusargs("params=%s", path)) begin
            $display("sigvtm_model: no +params=FILE");
            $fatal(1);
        end
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        load();

        // The real loop holds its code at an end while the rail is out of range, and lets go once the
        // word comes back near that end. We keep e within half a period of the outer thresholds for the
        // same effect, so a long overrange does not leave a long recovery behind it.
        e_low  = -threshold_ps[codes-1] - period_ps / 2;
        e_high = -threshold_ps[1] + period_ps / 2;

        // start mid-span
        e = -(threshold_ps[1] + threshold_ps[codes-1]) / 2;
        last = count(e);
        code = last[5:0];
        held = 1'b0;
    end

    always @(posedge clk) begin
        int d;
        d = count(e);
        code <= d[5:0];

        // e(k+1) = e(k) + T - ring(V) - a_fall[D(k-1)] - a_rise[D(k)] + jitter
        e = e + period_ps - ring(vrail) - a_fall[last] - a_rise[d] + jitter();

        held <= (e < e_low) || (e > e_high);
        if (e < e_low)
            e = e_low;
        if (e > e_high)
            e = e_high;
        last = d;
    end

endmodule
