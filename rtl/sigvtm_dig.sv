// sigvtm digital block: capture, leading-ones code, sinc3 decimator by 64, VALID and overrange.
//
// The comparator word Q, OVR and OVRHI are captured on every rising CLK edge and turned into the
// code 0 to 24 that measure/codes.py defines, which appears on CODE one edge later. While EN is
// high the codes feed a sinc3 (CIC) decimator by 64, whose 23-bit word DATA is updated with a
// STROBE pulse every 64 cycles. VALID rises with the third word, 198 cycles after the first edge
// that samples EN high, and DATA_OVR marks a word whose input window held an overrange cycle.

module sigvtm_dig (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic [23:0] Q,
    input  logic        OVR,
    input  logic        OVRHI,
    output logic [4:0]  CODE,
    output logic        CODE_OVR,
    output logic [22:0] DATA,
    output logic        DATA_OVR,
    output logic        STROBE,
    output logic        VALID
);

    localparam int BITS = 24;
    localparam int WIDTH = 23;      // 24 * 64**3 = 6291456 fits in 23 bits

    // comb phases within the 64-cycle frame
    localparam logic [5:0] COMB1 = 6'd2;
    localparam logic [5:0] COMB2 = 6'd3;
    localparam logic [5:0] COMB3 = 6'd4;

    // reset synchroniser
    // RST_N clears everything at once and is released on the second rising edge after it rises,
    // so its deassertion needs no timing from outside.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // capture
    // Every register that samples the comparators sits in this one block, so moving the capture
    // to the other CLK edge only touches these lines.
    logic [BITS-1:0] word;
    logic            low_hold, high_hold;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            word      <= '0;
            low_hold  <= 1'b0;
            high_hold <= 1'b0;
        end else begin
            word      <= Q;
            low_hold  <= OVR;
            high_hold <= OVRHI;
        end

    // leading ones
    logic [4:0] leading;

    always_comb begin
        leading = 5'(BITS);
        for (int i = BITS - 1; i >= 0; i--)
            if (!word[i])
                leading = 5'(i);
    end

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            CODE     <= '0;
            CODE_OVR <= 1'b0;
        end else begin
            CODE     <= high_hold ? 5'(BITS) : low_hold ? 5'd0 : leading;
            CODE_OVR <= high_hold | low_hold;
        end

    // enable synchroniser
    logic [1:0] enable_sync;
    logic       running;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)
            enable_sync <= '0;
        else
            enable_sync <= {enable_sync[0], EN};

    assign running = enable_sync[1];

    // frame counter
    // The low six bits are the phase in the 64-cycle frame. The top two count whole frames up to 3,
    // which gates the first STROBE and raises VALID.
    logic [5:0] phase;
    logic [1:0] frames;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            phase  <= '0;
            frames <= '0;
        end else if (!running) begin
            phase  <= '0;
            frames <= '0;
        end else begin
            phase <= phase + 6'd1;
            if (phase == 6'd63 && frames != 2'd3)
                frames <= frames + 2'd1;
        end

    // integrators
    // They wrap modulo 2**23 by design. The combs take differences, so the output is exact as
    // long as it fits in the same width.
    logic [WIDTH-1:0] integral1, integral2, integral3;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            integral1 <= '0;
            integral2 <= '0;
            integral3 <= '0;
        end else if (!running) begin
            integral1 <= '0;
            integral2 <= '0;
            integral3 <= '0;
        end else begin
            integral1 <= integral1 + WIDTH'(CODE);
            integral2 <= integral2 + integral1;
            integral3 <= integral3 + integral2;
        end

    // combs
    // One comb a cycle, in phases 2 to 4, so each path holds a single subtractor.
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] comb1, comb2;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            comb1  <= '0;
            comb2  <= '0;
        end else if (!running) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            comb1  <= '0;
            comb2  <= '0;
        end else begin
            if (phase == COMB1) begin
                comb1  <= integral3 - delay1;
                delay1 <= integral3;
            end
            if (phase == COMB2) begin
                comb2  <= comb1 - delay2;
                delay2 <= comb1;
            end
            if (phase == COMB3)
                delay3 <= comb2;
        end

    // overrange over the window
    // A flag for each frame of codes. A word's sinc3 window spans its own frame and the two
    // before it, so DATA_OVR is the OR of three frame flags.
    logic       frame_ovr;
    logic [2:0] recent_ovr;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            frame_ovr  <= 1'b0;
            recent_ovr <= '0;
        end else if (!running) begin
            frame_ovr  <= 1'b0;
            recent_ovr <= '0;
        end else if (phase == 6'd0) begin
            frame_ovr  <= CODE_OVR;
            recent_ovr <= {recent_ovr[1:0], frame_ovr};
        end else begin
            frame_ovr <= frame_ovr | CODE_OVR;
        end

    // output word
    // The comb phases also come round once before the first whole frame, on an all-zero state,
    // so that word is not strobed out.
    logic word_due;

    assign word_due = running && phase == COMB3 && frames != 2'd0;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            DATA     <= '0;
            DATA_OVR <= 1'b0;
            STROBE   <= 1'b0;
            VALID    <= 1'b0;
        end else if (!running) begin
            DATA     <= '0;
            DATA_OVR <= 1'b0;
            STROBE   <= 1'b0;
            VALID    <= 1'b0;
        end else begin
            STROBE <= word_due;
            if (word_due) begin
                DATA     <= comb2 - delay3;
                DATA_OVR <= |recent_ovr;
                if (frames == 2'd3)
                    VALID <= 1'b1;
            end
        end

endmodule
