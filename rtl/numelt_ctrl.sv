// Numelt control logic

module numelt_ctrl (
    input  logic        CLK,
    input  logic        PRST_N,
    input  logic        RST_N,
    input  logic        RD_REQ,
    input  logic        PGM_REQ,
    input  logic        PGM,
    input  logic [1:0]  TR,
    input  logic [3:0]  ADDR,
    input  logic        DIN,
    input  logic        FS_LOW,
    input  logic        VALID,
    output logic        FS_EN,
    output logic [15:0] SEL_L,
    output logic [15:0] SEL_R,
    output logic        LOAD,
    output logic        TEST,
    output logic        REF_L,
    output logic        REF_R,
    output logic        SAE,
    output logic        VALID_SET,
    output logic        BUSY,
    output logic        SLEEP,
    output logic        RD_ACK,
    output logic        PGM_ACK
);

    // One counter serves the load sequence, the pulse cap and the settle wait.
    // The load runs from 7 to 16 so that LOAD is the single bit 3 and VALID_SET
    // the single bit 4, which keeps both free of glitches without registers.
    // A decode of the strobe count would be passed through again by the carry
    // from 15 to 16, so SAE has a register of its own.
    localparam logic [8:0] LOAD_WAIT = 9'd7;

    logic       run_n;
    logic       reset_meta, reset_done;
    logic       fsource_low_meta, fsource_low;
    logic       program_meta, program_level;
    logic       request_seen;
    logic       read_ack, program_ack;
    logic       sleep, strobe;
    logic       loading, pulse, select;
    logic       fuse_enable;
    logic [8:0] count;
    logic [3:0] address;
    logic       data;

    logic idle, start_power_on, start_read, start_program, fire;
    logic count_step, count_clear;
    logic load_waiting, strobe_next, load_end, pulse_end, settle_blind, settle_end;

    // Reset synchroniser
    // RST_N asserts at once and releases two cycles later. PRST_N clears every
    // flip-flop directly. Its release needs no synchroniser of its own because
    // every register other than the input samplers keeps its reset value until
    // reset_done rises.
    assign run_n = PRST_N & RST_N;

    always_ff @(posedge CLK or negedge run_n)
        if (!run_n) begin
            reset_meta <= 1'b0;
            reset_done <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_done <= reset_meta;
        end

    // Input synchronisers
    always_ff @(posedge CLK or negedge PRST_N)
        if (!PRST_N) begin
            fsource_low_meta <= 1'b0;
            fsource_low      <= 1'b0;
            program_meta     <= 1'b0;
            program_level    <= 1'b0;
        end else begin
            fsource_low_meta <= FS_LOW;
            fsource_low      <= fsource_low_meta;
            program_meta     <= PGM;
            program_level    <= program_meta;
        end

    // Request handshake
    // A request is acknowledged only after SLEEP has been low for a cycle,
    // because power_gate would cut VDD_SW if SLEEP were still high when the
    // acknowledge clears the pending request. The acknowledge registers sample
    // the request levels again, which are steady by then.
    always_ff @(posedge CLK or negedge PRST_N)
        if (!PRST_N) begin
            request_seen <= 1'b0;
            read_ack     <= 1'b0;
            program_ack  <= 1'b0;
        end else begin
            request_seen <= (RD_REQ | PGM_REQ) & reset_done;
            read_ack     <= request_seen & RD_REQ & ~sleep & ~read_ack;
            program_ack  <= request_seen & PGM_REQ & ~sleep & ~program_ack;
        end

    // Decide at the end of an acknowledge cycle
    assign idle           = ~loading & ~pulse & ~select;
    assign start_power_on = idle & reset_done & ~VALID;
    assign start_read     = idle & reset_done & VALID & read_ack & (TR != 2'b11);
    assign start_program  = idle & reset_done & VALID & program_ack & ~read_ack
                            & (TR == 2'b00);

    // Count decodes
    // Each decode uses only the bits that differ within the range the counter
    // takes in its phase (7 to 16 loading, 0 to 400 in a pulse, 0 to 5
    // settling), to keep the logic small.
    assign load_waiting = ~count[4] & ~count[3];                      // 7
    assign strobe_next  = count[3] & ~count[2] & count[1] & count[0];  // 11
    assign load_end     = count[4];                                   // 16
    assign pulse_end    = count[8] & count[7] & count[4];             // 400
    assign settle_blind = ~count[2];                                  // below 4
    assign settle_end   = count[2] & count[0];                        // 5

    // Keep the pulse only while PGM stays high and under the cap of 20 us
    assign fire = program_level & reset_done & ~pulse_end;

    // Sleep request
    always_ff @(posedge CLK or negedge PRST_N)
        if (!PRST_N)
            sleep <= 1'b0;
        else
            sleep <= idle & reset_done & VALID & ~request_seen & ~read_ack & ~program_ack;

    // Strobe
    always_ff @(posedge CLK or negedge PRST_N)
        if (!PRST_N)
            strobe <= 1'b0;
        else
            strobe <= loading & reset_done & strobe_next;

    // Fuse enable
    always_ff @(posedge CLK or negedge run_n)
        if (!run_n)
            fuse_enable <= 1'b0;
        else
            fuse_enable <= pulse & select & fire;

    // Counter control
    // The counter only steps, clears or presets, so one incrementer serves
    // every phase. It is cleared while idle, so a pulse always starts from 0.
    always_comb begin
        count_step  = 1'b0;
        count_clear = idle;
        if (loading)
            count_clear = !reset_done || load_end;
        else if (pulse && select)
            count_clear = !fire;
        else if (select)
            count_clear = settle_end;

        // Hold while waiting for FS_LOW, then need it on two cycles in a row
        if (loading)
            count_step = !count_clear && (!load_waiting || fsource_low);
        else if (pulse && select)
            count_step = !count_clear;
        else if (select)
            count_step = settle_blind || fsource_low;
    end

    always_ff @(posedge CLK or negedge PRST_N)
        if (!PRST_N)
            count <= 9'd0;
        else if (start_power_on || start_read)
            count <= LOAD_WAIT;
        else if (count_clear)
            count <= 9'd0;
        else if (count_step)
            count <= count + 9'd1;

    // Sequencer
    always_ff @(posedge CLK or negedge PRST_N)
        if (!PRST_N) begin
            loading <= 1'b0;
            pulse   <= 1'b0;
            select  <= 1'b0;
            address <= 4'd0;
            data    <= 1'b0;
        end else if (loading) begin
            if (count_clear)
                loading <= 1'b0;
        end else if (pulse && !select) begin
            if (!reset_done)
                pulse <= 1'b0;
            else
                select <= 1'b1;
        end else if (pulse) begin
            if (!fire)
                pulse <= 1'b0;
        end else if (select) begin
            if (settle_end && fsource_low)
                select <= 1'b0;
        end else if (start_power_on || start_read) begin
            // TR shares the low address bits while no fuse is selected
            loading      <= 1'b1;
            address[1:0] <= start_read ? TR : 2'b00;
        end else if (start_program) begin
            pulse   <= 1'b1;
            address <= ADDR;
            data    <= DIN;
        end

    // Outputs
    assign FS_EN     = fuse_enable;
    assign LOAD      = loading & count[3];
    assign SAE       = strobe;
    assign VALID_SET = loading & load_end;
    assign TEST      = LOAD & (address[0] | address[1]);
    assign REF_R     = LOAD & address[0];
    assign REF_L     = LOAD & address[1];
    assign BUSY      = loading | pulse | select;
    assign SLEEP     = sleep;
    assign RD_ACK    = read_ack;
    assign PGM_ACK   = program_ack;

    // Fuse select decode
    always_comb
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            SEL_L[bit_index] = select & data & (address == 4'(bit_index));
            SEL_R[bit_index] = select & ~data & (address == 4'(bit_index));
        end

endmodule
