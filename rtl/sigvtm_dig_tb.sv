// Self-checking testbench of sigvtm_dig, fed by the cycle and word files of benches/logic.py
`timescale 1ps / 1ps

module sigvtm_dig_tb;

    localparam int PERIOD = 3906;
    localparam int INPUT_DELAY = 1000;      // inside the 0.1 to 2.2 ns window after CLK rises
    localparam int VALID_CYCLES = 198;
    localparam int SHOWN = 20;

    logic        CLK = 1'b0;
    logic        RST_N;
    logic        EN;
    logic [23:0] Q;
    logic        OVR, OVRHI;
    logic [4:0]  CODE;
    logic        CODE_OVR;
    logic [22:0] DATA;
    logic        DATA_OVR, STROBE, VALID;

    sigvtm_dig dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    int failures = 0;
    int shown = 0;
    int codes_checked = 0;
    int words_checked = 0;
    int resets_checked = 0;
    int valid_rises = 0;

    task automatic miss(input string text);
        failures++;
        if (shown < SHOWN) begin
            $display("miss: %0t ps: %s", $time, text);
            shown++;
        end
    endtask

    // no unknown output
    function automatic bit known();
        return !$isunknown({CODE, CODE_OVR, DATA, DATA_OVR, STROBE, VALID});
    endfunction

    task automatic check_reset(input string where);
        resets_checked++;
        if (!known())
            miss($sformatf("%s: unknown output CODE %b DATA %b STROBE %b VALID %b", where, CODE, DATA, STROBE, VALID));
        else if ({CODE, CODE_OVR, DATA, DATA_OVR, STROBE, VALID} != '0)
            miss($sformatf("%s: outputs not cleared (CODE %0d DATA %0d VALID %b)", where, CODE, DATA, VALID));
    endtask

    // expected words
    // Icarus keeps an int's width when it is pushed into a bit queue, so these are int queues.
    int expected_data[$];
    int expected_ovr[$];
    int expected_valid[$];

    task automatic read_words(input string path);
        int fd, data, ovr, valid;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        while ($fscanf(fd, "%d %d %d\n", data, ovr, valid) == 3) begin
            expected_data.push_back(data);
            expected_ovr.push_back(ovr);
            expected_valid.push_back(valid);
        end
        $fclose(fd);
    endtask

    string cycles_path, words_path;
    int fd, fields, line;
    int rst_n, en, ovr, ovrhi, code;
    logic [23:0] word;
    int code_before;
    bit overrange_before;
    bit [2:0] released;
    int run_start;
    bit running;
    bit valid_before;

    initial begin
        if (!$value$plusargs("cycles=%s", cycles_path) || !$value$plusargs("words=%s", words_path))
            $fatal(1, "give +cycles=FILE and +words=FILE");
        read_words(words_path);

        // reset with unknown inputs
        RST_N = 1'b0;
        EN = 1'bx;
        Q = 'x;
        OVR = 1'bx;
        OVRHI = 1'bx;
        #(PERIOD / 4);
        check_reset("power-on reset");
        repeat (3) begin
            @(posedge CLK);
            #(INPUT_DELAY);
            check_reset("power-on reset, clock running");
        end

        // cycles
        fd = $fopen(cycles_path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", cycles_path);
        line = 0;
        released = '0;
        running = 1'b0;
        valid_before = 1'b0;
        forever begin
            fields = $fscanf(fd, "%d %d %d %d %h %d\n", rst_n, en, ovr, ovrhi, word, code);
            if (fields != 6) break;

            // apply this line, sampled at the next rising edge
            RST_N = rst_n[0];
            EN = en[0];
            OVR = ovr[0];
            OVRHI = ovrhi[0];
            Q = word;
            if (rst_n == 0) begin
                #1;
                check_reset($sformatf("line %0d, reset asserted", line + 1));
            end
            @(posedge CLK);
            #(INPUT_DELAY);
            line++;

            if (!known()) begin
                miss($sformatf("line %0d: unknown output", line));
            end else if (rst_n == 0) begin
                check_reset($sformatf("line %0d, reset held", line));
            end else begin
                // CODE of the word sampled one edge before, once the synchroniser has let go
                if (released == 3'b111) begin
                    codes_checked++;
                    if (CODE != code_before || CODE_OVR != overrange_before)
                        miss($sformatf("line %0d: CODE %0d OVR %b, expected %0d OVR %0b",
                                       line - 1, CODE, CODE_OVR, code_before, overrange_before));
                end

                // VALID a fixed count after enable
                if (VALID && !valid_before) begin
                    valid_rises++;
                    if (!running || line - run_start != VALID_CYCLES)
                        miss($sformatf("line %0d: VALID rose %0d cycles after enable, expected %0d",
                                       line, line - run_start, VALID_CYCLES));
                end
                if (!VALID && valid_before && running)
                    miss($sformatf("line %0d: VALID fell with EN still high", line));

                // decimated words
                if (STROBE) begin
                    if (words_checked >= expected_data.size()) begin
                        miss($sformatf("line %0d: word %0d strobed, only %0d expected", line, words_checked,
                                       expected_data.size()));
                    end else if (int'(DATA) != expected_data[words_checked] || int'(DATA_OVR) != expected_ovr[words_checked]
                                 || int'(VALID) != expected_valid[words_checked]) begin
                        miss($sformatf("line %0d: word %0d DATA %0d OVR %b VALID %b, expected %0d OVR %0b VALID %0b",
                                       line, words_checked, DATA, DATA_OVR, VALID, expected_data[words_checked],
                                       expected_ovr[words_checked], expected_valid[words_checked]));
                    end
                    words_checked++;
                end
            end
            valid_before = VALID;

            // run bookkeeping: a run starts on the first line with EN high two lines after RST_N rose
            if (rst_n != 0 && released[1:0] == 2'b11 && en != 0 && !running) begin
                running = 1'b1;
                run_start = line;
            end else if (rst_n == 0 || en == 0) begin
                running = 1'b0;
            end
            code_before = code;
            overrange_before = (ovr != 0) || (ovrhi != 0);
            released = {released[1:0], rst_n != 0};
        end
        $fclose(fd);

        if (words_checked != expected_data.size())
            miss($sformatf("%0d words strobed, %0d expected", words_checked, expected_data.size()));

        // reset again with unknown inputs
        RST_N = 1'b0;
        Q = 'x;
        EN = 1'bx;
        OVR = 1'bx;
        OVRHI = 1'bx;
        #1;
        check_reset("final reset");
        repeat (3) begin
            @(posedge CLK);
            #(INPUT_DELAY);
            check_reset("final reset, clock running");
        end

        $display("lines = %0d", line);
        $display("codes_checked = %0d", codes_checked);
        $display("words_checked = %0d", words_checked);
        $display("resets_checked = %0d", resets_checked);
        $display("valid_rises = %0d", valid_rises);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
