// numelt_ctrl testbench

`timescale 1ns / 1ps

module numelt_ctrl_tb;

    localparam real PERIOD = 50.0;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1, RD = 1'b0, PGM = 1'b0, DIN = 1'b0;
    logic [1:0]  TR = 2'b00;
    logic [3:0]  ADDR = 4'd0;
    logic        PRST_N, RD_REQ, PGM_REQ, FS_LOW, VALID;
    logic        FS_EN, LOAD, TEST, REF_L, REF_R, SAE, VALID_SET, BUSY, SLEEP, RD_ACK, PGM_ACK;
    logic [15:0] SEL_L, SEL_R;

    int passed = 0, failed = 0;

    numelt_ctrl dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("%t FAIL %s", $realtime, message);
        end
    endtask

    // Reduction XOR instead of $isunknown, which misreads concatenations in Icarus
    function automatic bit unknown(input logic [63:0] value);
        return (^value) === 1'bx;
    endfunction

    // Request capture as in power_gate
    logic read_armed = 1'b0, program_armed = 1'b0;
    logic read_pending = 1'b0, program_pending = 1'b0;

    always @(negedge RST_N) begin
        read_pending    = 1'b0;
        read_armed      = 1'b0;
        program_pending = 1'b0;
        program_armed   = 1'b0;
    end

    always @(posedge RD_ACK) read_pending = 1'b0;
    always @(posedge PGM_ACK) program_pending = 1'b0;

    always @(posedge RD)
        if (RST_N && read_armed) begin
            read_pending = 1'b1;
            read_armed   = 1'b0;
        end

    always @(posedge PGM)
        if (RST_N && program_armed) begin
            program_pending = 1'b1;
            program_armed   = 1'b0;
        end

    always @(RD, read_pending, RST_N)
        if (RST_N && !RD && !read_pending) read_armed = 1'b1;

    always @(PGM, program_pending, RST_N)
        if (RST_N && !PGM && !program_pending) program_armed = 1'b1;

    assign RD_REQ  = read_pending;
    assign PGM_REQ = program_pending;

    // VALID latch as in power_gate
    logic valid_latch = 1'b0;
    always @* begin
        if (!RST_N)
            valid_latch = 1'b0;
        else if (VALID_SET)
            valid_latch = 1'b1;
    end
    assign VALID = valid_latch;

    // Wake latch and supply model
    // VDD_SW is cut while asleep, so the logic is held in PRST_N and comes back
    // after a ramp of a few hundred ns.
    logic wake = 1'b1, supply_up, sleep_delayed;
    assign #1 sleep_delayed = SLEEP;
    always @* begin
        if (!RST_N || RD_REQ || PGM_REQ)
            wake = 1'b1;
        else if (sleep_delayed && supply_up)
            wake = 1'b0;
    end

    always @(wake) begin
        if (!wake) begin
            supply_up = 1'b0;
        end else begin
            #300;
            if (wake) supply_up = 1'b1;
        end
    end
    assign PRST_N = supply_up;

    // FSOURCE model
    // FS_LOW falls 250 ns after FS_EN rises and returns 700 ns after it falls.
    logic fsource_low_model = 1'b1;
    realtime fs_en_changed = 0;
    always @(FS_EN) fs_en_changed = $realtime;
    always #10
        if (FS_EN === 1'b1 && $realtime - fs_en_changed >= 250)
            fsource_low_model = 1'b0;
        else if (FS_EN !== 1'b1 && $realtime - fs_en_changed >= 700)
            fsource_low_model = 1'b1;
    assign FS_LOW = fsource_low_model;

    // Event counters
    int loads = 0, reads_acked = 0, programs_acked = 0, pulses = 0;
    int load_cycles = 0, strobe_after = 0, strobe_cycles = 0, pulse_cycles = 0;
    int last_pulse_cycles = 0, expected_mode = 0;
    realtime fs_en_fell = 0, fs_low_rose = 0, pgm_fell = 0;

    always @(posedge CLK) begin
        if (PRST_N) begin
            if (RD_ACK) reads_acked++;
            if (PGM_ACK) programs_acked++;
            load_cycles   = LOAD ? load_cycles + 1 : 0;
            strobe_cycles = SAE ? strobe_cycles + 1 : 0;
            pulse_cycles  = FS_EN ? pulse_cycles + 1 : pulse_cycles;
        end
    end

    always @(posedge SAE) begin
        loads++;
        strobe_after = load_cycles;
    end

    always @(negedge SAE)
        if (loads > 0) check(strobe_cycles == 1, "SAE lasts one cycle");

    always @(posedge FS_EN) begin
        pulses++;
        pulse_cycles = 0;
    end

    always @(negedge FS_EN) begin
        fs_en_fell = $realtime;
        last_pulse_cycles = pulse_cycles;
    end

    always @(posedge FS_LOW) fs_low_rose = $realtime;
    always @(negedge PGM) pgm_fell = $realtime;

    // Strobe checks
    always @(posedge SAE) begin
        #1;
        check(LOAD, "LOAD high during SAE");
        check(strobe_after == 4, $sformatf("four LOAD cycles before SAE (%0d)", strobe_after));
        case (expected_mode)
            0: check(!TEST && !REF_L && !REF_R, "normal read has no reference");
            1: check(TEST && REF_R && !REF_L, "TR 01 puts the reference on the right");
            2: check(TEST && REF_L && !REF_R, "TR 10 puts the reference on the left");
            default: check(1'b0, "no load expected");
        endcase
    end

    // Program checks
    always @(posedge FS_EN) begin
        check($countones({SEL_L, SEL_R}) == 1, "exactly one SEL during a pulse");
        check(BUSY, "BUSY during a pulse");
    end

    always @({SEL_L, SEL_R}) begin
        if (PRST_N && ({SEL_L, SEL_R} == 32'd0) && !FS_EN && pulses > 0) begin
            check(FS_LOW && ($realtime - fs_low_rose) >= 3 * PERIOD,
                  "SEL held until FS_LOW high for two cycles");
            check(($realtime - fs_en_fell) >= 4 * PERIOD - 1,
                  "SEL held four cycles past FS_EN");
        end
    end

    // Safety checks on every cycle
    always @(negedge CLK) begin
        if (PRST_N) begin
            if (unknown({FS_EN, SEL_L, SEL_R, LOAD, TEST, REF_L, REF_R, SAE, VALID_SET,
                            BUSY, SLEEP, RD_ACK, PGM_ACK})) begin
                failed++;
                $display("%t FAIL unknown output", $realtime);
            end
            if ($countones({SEL_L, SEL_R}) > 1) begin
                failed++;
                $display("%t FAIL more than one SEL", $realtime);
            end
            if (FS_EN && !BUSY) begin
                failed++;
                $display("%t FAIL FS_EN without BUSY", $realtime);
            end
            if (LOAD && ({SEL_L, SEL_R} != 32'd0)) begin
                failed++;
                $display("%t FAIL LOAD during a program", $realtime);
            end
        end
    end

    // Glitch check
    // An output that changes twice in one time step has glitched.
    wire [43:0] watched = {SEL_L, SEL_R, FS_EN, LOAD, TEST, REF_L, REF_R, SAE,
                           VALID_SET, BUSY, SLEEP, RD_ACK, PGM_ACK};
    int glitches = 0;
    for (genvar index = 0; index < 44; index++) begin : glitch_watch
        realtime changed = -1;
        always @(watched[index]) begin
            if ($realtime == changed && $realtime > 1) begin
                glitches++;
                $display("%t FAIL glitch on output bit %0d", $realtime, index);
            end
            changed = $realtime;
        end
    end

    // Stimulus helpers
    task automatic wait_asleep(input int limit_cycles);
        int cycles = 0;
        while (PRST_N && cycles < limit_cycles) begin
            @(posedge CLK);
            cycles++;
        end
        #1;
    endtask

    task automatic wait_quiet;
        repeat (3) @(posedge CLK);
        while (BUSY) @(posedge CLK);
        wait_asleep(20);
    endtask

    task automatic read(input logic [1:0] mode);
        TR = mode;
        RD = 1'b1;
        #200;
        RD = 1'b0;
        wait_quiet();
    endtask

    task automatic program_bit(input logic [3:0] where, input logic value, input realtime width);
        TR   = 2'b00;
        ADDR = where;
        DIN  = value;
        PGM  = 1'b1;
        #(width);
        PGM  = 1'b0;
        wait_quiet();
    endtask

    int loads_before, pulses_before, reads_before, programs_before;
    int seed = 7;
    realtime release_time;

    initial begin
        $display("numelt_ctrl_tb: reset");
        #0.5 supply_up = 1'b0;
        RST_N = 1'b0;
        #0.5;
        check(!unknown({FS_EN, SEL_L, SEL_R, LOAD, SAE, BUSY, SLEEP}) &&
              {FS_EN, SEL_L, SEL_R, LOAD, SAE, BUSY, SLEEP} == 0,
              "outputs are 0 while PRST_N is low");
        #300 supply_up = 1'b1;
        #300;
        check(!SLEEP && !BUSY && !VALID, "held while RST_N is low");

`ifndef GATE_LEVEL
        // Scramble the registers as a supply glitch could, with RST_N low
        $display("numelt_ctrl_tb: random state under RST_N");
        for (int trial = 0; trial < 20; trial++) begin
            @(negedge CLK);
            dut.loading     = $urandom(seed);
            dut.pulse       = $urandom(seed);
            dut.select      = $urandom(seed);
            dut.count       = $urandom(seed);
            dut.address     = $urandom(seed);
            dut.data        = $urandom(seed);
            dut.sleep       = $urandom(seed);
            dut.strobe      = 1'b0;
            repeat (12) @(posedge CLK);
            #1;
            check(!BUSY && SEL_L == 0 && SEL_R == 0 && !FS_EN && !LOAD,
                  $sformatf("random state %0d settles idle", trial));
        end
        check(pulses == 0, "no pulse from a random state");
        loads = 0;
`endif

        $display("numelt_ctrl_tb: power-on load");
        expected_mode = 0;
        release_time  = $realtime + 13;
        #13 RST_N = 1'b1;
        @(posedge BUSY);
        @(posedge VALID);
        check(loads == 1, "one power-on load");
        $display("numelt_ctrl_tb: VALID %0.0f ns after RST_N release", $realtime - release_time);
        check(($realtime - release_time) < 1000.0,
              $sformatf("VALID %0.0f ns after RST_N release", $realtime - release_time));
        @(negedge BUSY);
        check(!LOAD && !SAE, "LOAD low at the end of the load");
        wait_asleep(10);
        check(!PRST_N, "asleep after the power-on load");

        $display("numelt_ctrl_tb: reloads");
        for (int mode = 0; mode < 3; mode++) begin
            loads_before  = loads;
            reads_before  = reads_acked;
            expected_mode = mode;
            read(mode[1:0]);
            check(loads == loads_before + 1, $sformatf("TR %0d reloads once", mode));
            check(reads_acked == reads_before + 1, $sformatf("TR %0d acknowledged once", mode));
            check(VALID, "VALID kept during a reload");
            check(!PRST_N, "asleep after a reload");
        end

        loads_before  = loads;
        reads_before  = reads_acked;
        expected_mode = 3;
        read(2'b11);
        check(loads == loads_before, "TR 11 refused");
        check(reads_acked == reads_before + 1, "TR 11 acknowledged");
        check(!PRST_N, "asleep after a refused read");

        $display("numelt_ctrl_tb: RD held high");
        loads_before  = loads;
        expected_mode = 0;
        TR = 2'b00;
        RD = 1'b1;
        #5000;
        check(loads == loads_before + 1, "RD held high reloads once");
        RD = 1'b0;
        wait_quiet();

        $display("numelt_ctrl_tb: program a 1 and a 0");
        pulses_before = pulses;
        fork
            program_bit(4'd5, 1'b1, 2000);
            begin
                @(posedge FS_EN);
                check(SEL_L == 16'h0020 && SEL_R == 16'h0000, "bit 5 left selected");
            end
        join
        check(pulses == pulses_before + 1, "one pulse for bit 5");
        check(fs_en_fell - pgm_fell > 1.9 * PERIOD && fs_en_fell - pgm_fell < 3.1 * PERIOD,
              $sformatf("FS_EN falls %0.0f ns after PGM", fs_en_fell - pgm_fell));

        fork
            program_bit(4'd10, 1'b0, 3000);
            begin
                @(posedge FS_EN);
                check(SEL_R == 16'h0400 && SEL_L == 16'h0000, "bit 10 right selected");
            end
        join
        check(pulses == pulses_before + 2, "one pulse for bit 10");
        check(fs_en_fell - pgm_fell > 1.9 * PERIOD && fs_en_fell - pgm_fell < 3.1 * PERIOD,
              $sformatf("FS_EN falls %0.0f ns after PGM", fs_en_fell - pgm_fell));
        check(!PRST_N, "asleep after the programs");

        $display("numelt_ctrl_tb: pulse cap with PGM held");
        pulses_before   = pulses;
        programs_before = programs_acked;
        ADDR = 4'd3;
        DIN  = 1'b1;
        PGM  = 1'b1;
        #30000;
        ADDR = 4'd9;
        #10000;
        check(pulses == pulses_before + 1, "one pulse with PGM held");
        $display("numelt_ctrl_tb: pulse of %0d cycles", last_pulse_cycles);
        check(last_pulse_cycles == 400, $sformatf("pulse capped at 400 cycles (%0d)", last_pulse_cycles));
        check(programs_acked == programs_before + 1, "one program request with PGM held");
        check(!BUSY && SEL_L == 0 && SEL_R == 0, "idle after the cap");
        PGM = 1'b0;
        wait_quiet();

        $display("numelt_ctrl_tb: PGM during a load");
        pulses_before   = pulses;
        programs_before = programs_acked;
        loads_before    = loads;
        expected_mode   = 0;
        TR = 2'b00;
        RD = 1'b1;
        @(posedge LOAD);
        RD   = 1'b0;
        ADDR = 4'd7;
        PGM  = 1'b1;
        #3000;
        PGM  = 1'b0;
        wait_quiet();
        check(loads == loads_before + 1, "load completed");
        check(programs_acked == programs_before + 1, "PGM during a load acknowledged");
        check(pulses == pulses_before, "PGM during a load dropped");

        $display("numelt_ctrl_tb: short PGM as SLEEP rises");
        pulses_before   = pulses;
        programs_before = programs_acked;
        TR = 2'b00;
        RD = 1'b1;
        #200 RD = 1'b0;
        @(negedge BUSY);
        ADDR = 4'd1;
        DIN  = 1'b1;
        PGM  = 1'b1;
        #300 PGM = 1'b0;
        wait_quiet();
        check(programs_acked == programs_before + 1, "short PGM acknowledged once");
        check(pulses == pulses_before + 1, "short PGM gives one pulse");
        check(last_pulse_cycles <= 4, $sformatf("short pulse of %0d cycles", last_pulse_cycles));
        check(!PRST_N, "asleep after the short pulse");

        $display("numelt_ctrl_tb: RST_N in a pulse");
        pulses_before = pulses;
        ADDR = 4'd12;
        DIN  = 1'b0;
        PGM  = 1'b1;
        @(posedge FS_EN);
        #1000;
        RST_N = 1'b0;
        #0.1;
        check(!FS_EN, "FS_EN cleared at once by RST_N");
        check(SEL_R == 16'h1000, "SEL kept while FSOURCE is up");
        #5;
        check(!VALID, "VALID cleared by RST_N");
        @(posedge FS_LOW);
        check(SEL_R == 16'h1000, "SEL kept until FS_LOW is seen");
        repeat (4) @(posedge CLK);
        #1;
        check(SEL_R == 16'h0000 && SEL_L == 16'h0000, "SEL cleared after FS_LOW");
        check(!BUSY, "BUSY low after the program state clears");
        PGM = 1'b0;
        #500;
        loads_before  = loads;
        expected_mode = 0;
        TR = 2'b10;
        RST_N = 1'b1;
        @(posedge VALID);
        check(loads == loads_before + 1, "load after RST_N release");
        check(pulses == pulses_before + 1, "no pulse after the reset");
        wait_quiet();

        $display("numelt_ctrl_tb: sleep");
        check(!PRST_N && !wake, "asleep at the end");
        check(VALID, "VALID kept while asleep");

        check(glitches == 0, "no output glitches");
        $display("numelt_ctrl_tb: %0d loads, %0d pulses", loads, pulses);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #200000;
        $display("numelt_ctrl_tb: time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
