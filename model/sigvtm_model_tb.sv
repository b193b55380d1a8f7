// Drives sigvtm_model with a DC or sine VRAIL and writes one code a line.

`timescale 1ps / 1fs

module sigvtm_model_tb;

    localparam real HALF_PS = 1953.125;
    localparam real PI = 3.14159265358979323846;

    logic       clk = 1'b0;
    real        vrail;
    logic [5:0] code;
    logic       held;

    sigvtm_model dut (.clk(clk), .vrail(vrail), .code(code), .held(held));

    real offset, amplitude, frequency;
    int  cycles, skip, fd, held_cycles;
    string path;

    initial begin
        if (!$value$plusargs("offset=%f", offset) || !$value$plusargs("cycles=%d", cycles)
                || !$value$plusargs("codes=%s", path)) begin
            $display("sigvtm_model_tb: +offset=V, +cycles=N and +codes=FILE are required");
            $fatal(1);
        end
        if (!$value$plusargs("amplitude=%f", amplitude))
            amplitude = 0.0;
        if (!$value$plusargs("frequency=%f", frequency))
            frequency = 0.0;
        if (!$value$plusargs("skip=%d", skip))
            skip = 0;
        fd = $fopen(path, "w");
        if (fd == 0) begin
            $display("sigvtm_model_tb: cannot write %0s", path);
            $fatal(1);
        end

        held_cycles = 0;
        for (int k = 0; k < skip + cycles; k++) begin
            vrail = offset + amplitude * $sin(2.0 * PI * frequency * k * 2.0 * HALF_PS * 1.0e-12);
            #(HALF_PS) clk = 1'b1;
            #(HALF_PS) clk = 1'b0;
            if (k >= skip) begin
                $fwrite(fd, "%0d\n", code);
                if (held)
                    held_cycles++;
            end
        end
        $fclose(fd);
        $display("held_cycles = %0d", held_cycles);
        $finish;
    end

endmodule
