// Control logic testbench
`timescale 1ns / 1ps

module dsm_ctrl_tb;

    localparam real PERIOD = 250.0;
    localparam int RESET_CLOCKS = 8;
    localparam int READY_CLOCKS = 36;

    logic clk = 1'b0;
    logic pd;
    logic bias_ok;
    logic [6:0] therm;
    logic clkg;
    logic [7:0] dwa;
    logic [2:0] code;
    logic ready;
    logic rsti;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;

    // Gate the clock as clkgen does
    assign clkg = clk & ~pd;

    dsm_ctrl dut (
        .clk(clkg), .pd(pd), .bias_ok(bias_ok), .therm(therm),
        .dwa(dwa), .code(code), .ready(ready), .rsti(rsti)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reference model
    int edges_since_reset = 0;
    int clocks = -1;
    int pointer = 0;
    int expected_code = 0;

    function automatic int count_ones(logic [6:0] value);
        int total = 0;
        for (int i = 0; i < 7; i++) total += value[i];
        return total;
    endfunction

    // Units from the pointer on take the code's bits in order
    function automatic logic [7:0] selection(int start, logic [6:0] code_bits);
        logic [7:0] result = 8'd0;
        for (int i = 0; i < 7; i++) result[(start + i) % 8] = code_bits[i];
        return result;
    endfunction

    always @(posedge pd or negedge bias_ok) begin
        edges_since_reset = 0;
        clocks = -1;
        pointer = 0;
        expected_code = 0;
    end

    // Take the synchroniser's second edge as the release; count clocks from there
    always @(posedge clkg) begin
        if (!pd && bias_ok) begin
            if (edges_since_reset < 2) begin
                edges_since_reset++;
                if (edges_since_reset == 2) clocks = 0;
            end else begin
                clocks++;
                expected_code = count_ones(therm);
                pointer = (pointer + expected_code) % 8;
            end
        end
    end

    // Checks
    task automatic fail(string what, int got, int want);
        failures++;
        if (failures <= 20)
            $display("FAIL %0t ns: %s is %0d, expected %0d", $realtime, what, got, want);
    endtask

    task automatic check_known(string where);
        if ((^{dwa, code, ready, rsti}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 20)
                $display("UNKNOWN %0t ns (%s): dwa %b code %b ready %b rsti %b",
                         $realtime, where, dwa, code, ready, rsti);
        end
    endtask

    task automatic check_outputs(string where);
        logic in_reset;
        check_known(where);
        checks++;
        in_reset = clocks < 0;
        if (dwa !== selection(pointer, therm))
            fail({where, " dwa"}, dwa, selection(pointer, therm));
        if ($countones(dwa) != count_ones(therm))
            fail({where, " units selected"}, $countones(dwa), count_ones(therm));
        if (code !== 3'(expected_code)) fail({where, " code"}, code, expected_code);
        if (dut.pointer !== 3'(pointer)) fail({where, " pointer"}, dut.pointer, pointer);
        if (rsti !== (in_reset || clocks < RESET_CLOCKS)) fail({where, " rsti"}, rsti, in_reset || clocks < RESET_CLOCKS);
        if (ready !== (!in_reset && clocks >= READY_CLOCKS)) fail({where, " ready"}, ready, !in_reset && clocks >= READY_CLOCKS);
    endtask

    // Drive one thermometer code after the falling edge
    task automatic drive_therm(bit bubbles);
        int ones;
        ones = $urandom_range(0, 7);
        if (bubbles && $urandom_range(0, 9) == 0) therm = 7'($urandom);
        else therm = 7'((8'd1 << ones) - 8'd1);
    endtask

    // Run cycles from one falling edge to the next with checks in both phases
    task automatic run_cycles(int cycles, bit bubbles);
        repeat (cycles) begin
            #(3.0 + $urandom_range(0, 40) / 10.0);
            drive_therm(bubbles);
            #1;
            check_outputs("phase 2");
            @(posedge clk);
            #1;
            check_outputs("phase 1");
            @(negedge clk);
        end
    endtask

    // Scramble every flop as after a supply ramp
    task automatic scramble_flops();
        dut.sync = 2'($urandom);
        dut.pointer = 3'($urandom);
        dut.code = 3'($urandom);
        dut.count = 6'($urandom);
        dut.rsti = 1'($urandom);
        dut.ready = 1'($urandom);
    endtask

    initial begin
        int seed;
        seed = 20240611;
        void'($urandom(seed));

        // Raise PD from unknown, as at power-up
        pd = 1'b1;
        bias_ok = 1'b0;
        therm = 7'd0;

        // Check outputs after reset with the clock stopped
        $display("reset: PD high, clock gated");
        #10;
        check_outputs("reset");
        #1000;
        check_outputs("reset");

        // Start up and convert
        $display("start-up: PD falls, %0d clocks", 300);
        @(negedge clk);
        pd = 1'b0;
        bias_ok = 1'b1;
        run_cycles(300, 1'b0);

        $display("bubbles: 300 clocks with non-thermometer codes");
        run_cycles(300, 1'b1);

        // Assert PD in phase 2 and check the asynchronous reset
        $display("power-down in phase 2");
        #40;
        pd = 1'b1;
        therm = 7'd0;
        #1;
        check_outputs("power-down");
        #(PERIOD * 3);
        check_outputs("power-down");
        @(negedge clk);
        pd = 1'b0;
        run_cycles(100, 1'b0);

        // Drop BIAS_OK while the clock runs
        $display("BIAS_OK falls in phase 1");
        @(posedge clk);
        #30;
        bias_ok = 1'b0;
        #1;
        check_outputs("bias low");
        @(negedge clk);
        run_cycles(5, 1'b0);
        bias_ok = 1'b1;
        run_cycles(90, 1'b0);

        // Start from random flops with BIAS_OK late
        for (int trial = 0; trial < 20; trial++) begin
            $display("random start %0d: BIAS_OK rises late", trial);
            @(negedge clk);
            pd = 1'b1;
            bias_ok = 1'b0;
            therm = 7'd0;
            #5;
            pd = 1'b0;
            #5;
            scramble_flops();
            @(negedge clk);
            repeat (1 + trial) @(negedge clk);
            check_known("random start");
            #($urandom_range(0, 240));
            bias_ok = 1'b1;
            @(negedge clk);
            run_cycles(70, 1'b0);
        end

        $display("%0d checks made", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
