// Self-checking testbench of the calibration table decoder, with its reset test
`timescale 1ns / 1ps

module decoder_tb;

    localparam real PERIOD = 10.0;
    localparam int ENTRIES = 32;
    localparam int RANDOM_LOADS = 96;
    localparam int RANDOM_CYCLES = 400;
    localparam int RESET_HOLD_CYCLES = 4;
    localparam int TIMEOUT_CYCLES = 5000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        range = 1'b0;
    logic [3:0]  state = '0;
    logic        load_en = 1'b0;
    logic [4:0]  load_addr = '0;
    logic [11:0] load_data = '0;
    logic        enable = 1'b0;
    logic        range_o;
    logic [4:0]  i_code;
    logic        i_pol;
    logic [4:0]  q_code;
    logic        q_pol;
    logic        en_o;

    decoder dut (.*);

    // reference model: the table as separate fields, indexed by range * 16 + state
    logic [4:0] model_i_code [ENTRIES];
    logic       model_i_pol  [ENTRIES];
    logic [4:0] model_q_code [ENTRIES];
    logic       model_q_pol  [ENTRIES];

    logic       expect_range;
    logic [4:0] expect_i_code;
    logic       expect_i_pol;
    logic [4:0] expect_q_code;
    logic       expect_q_pol;
    logic       expect_en;

    int failures = 0;
    int checks = 0;
    int reset_unknown = 0;
    int seed = 20517;
    bit clock_running = 1'b0;

    always begin
        #(PERIOD / 2);
        if (clock_running)
            clk = ~clk;
    end

    function automatic int address_of(input logic high, input logic [3:0] phase);
        return (high ? 16 : 0) + int'(phase);
    endfunction

    function automatic logic [13:0] observed();
        return {en_o, q_pol, q_code, i_pol, i_code, range_o};
    endfunction

    function automatic logic [13:0] expected();
        return {expect_en, expect_q_pol, expect_q_code, expect_i_pol, expect_i_code, expect_range};
    endfunction

    task automatic model_reset();
        for (int address = 0; address < ENTRIES; address++) begin
            model_i_code[address] = 5'd0;
            model_i_pol[address]  = 1'b0;
            model_q_code[address] = 5'd0;
            model_q_pol[address]  = 1'b0;
        end
        expect_range  = 1'b0;
        expect_i_code = 5'd0;
        expect_i_pol  = 1'b0;
        expect_q_code = 5'd0;
        expect_q_pol  = 1'b0;
        expect_en     = 1'b0;
    endtask

    // One rising edge: the outputs take the entry addressed before this edge's write lands.
    task automatic model_clock(input logic high, input logic [3:0] phase,
                               input logic write, input logic [4:0] address, input logic [11:0] data);
        int entry;
        entry = address_of(high, phase);
        expect_range  = high;
        expect_i_code = model_i_code[entry];
        expect_i_pol  = model_i_pol[entry];
        expect_q_code = model_q_code[entry];
        expect_q_pol  = model_q_pol[entry];
        expect_en     = enable;
        if (write) begin
            model_i_code[address] = data % 32;
            model_i_pol[address]  = (data >> 5) & 1;
            model_q_code[address] = (data >> 6) % 32;
            model_q_pol[address]  = (data >> 11) & 1;
        end
    endtask

    task automatic compare(input string where);
        logic [13:0] got, want;
        got = observed();
        want = expected();
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t (%s): range %0b state %0d enable %0b, got %014b, expected %014b",
                         $time, where, range, state, enable, got, want);
        end
    endtask

    task automatic count_unknown();
        logic [13:0] got;
        got = observed();
        for (int bit_index = 0; bit_index < 14; bit_index++)
            if (!(got[bit_index] === 1'b0 || got[bit_index] === 1'b1))
                reset_unknown++;
    endtask

    // Inputs change at the falling edge. The outputs are compared 1 ns later, when they must still
    // hold, and again 1 ns after the rising edge.
    task automatic cycle(input logic high, input logic [3:0] phase,
                         input logic write, input logic [4:0] address, input logic [11:0] data,
                         input string where);
        range = high;
        state = phase;
        load_en = write;
        load_addr = address;
        load_data = data;
        #1;
        compare({where, ", held"});
        @(posedge clk);
        if (rst_n)
            model_clock(high, phase, write, address, data);
        #1;
        if (!rst_n)
            count_unknown();
        compare(where);
        @(negedge clk);
    endtask

    task automatic idle(input logic high, input logic [3:0] phase, input string where);
        cycle(high, phase, 1'b0, 5'($random(seed)), 12'($random(seed)), where);
    endtask

    task automatic load_random(input int count);
        for (int index = 0; index < count; index++)
            cycle(1'($random(seed)), 4'($random(seed)), 1'b1, 5'($random(seed)), 12'($random(seed)),
                  "random load");
    endtask

    task automatic load_all();
        for (int address = 0; address < ENTRIES; address++)
            cycle(1'($random(seed)), 4'($random(seed)), 1'b1, 5'(address), 12'($random(seed)), "full load");
    endtask

    task automatic read_all();
        for (int high = 0; high < 2; high++)
            for (int phase = 0; phase < 16; phase++)
                idle(1'(high), 4'(phase), "read");
        for (int phase = 15; phase >= 0; phase--)
            for (int high = 1; high >= 0; high--)
                idle(1'(high), 4'(phase), "read backwards");
    endtask

    // Enable raised for three clocks, dropped for two and then pulsed for one. Each change must
    // reach en_o at the next rising edge and not before, with the codes following the table.
    task automatic enable_steps(input string where);
        enable = 1'b0;
        idle(1'($random(seed)), 4'($random(seed)), {where, ", low"});
        enable = 1'b1;
        repeat (3) idle(1'($random(seed)), 4'($random(seed)), {where, ", rises"});
        enable = 1'b0;
        repeat (2) idle(1'($random(seed)), 4'($random(seed)), {where, ", falls"});
        enable = 1'b1;
        idle(1'($random(seed)), 4'($random(seed)), {where, ", pulse"});
        enable = 1'b0;
        idle(1'($random(seed)), 4'($random(seed)), {where, ", pulse ends"});
        enable = 1'b1;
        idle(1'($random(seed)), 4'($random(seed)), {where, ", high"});
    endtask

    // Loads, reads and enable changes mixed at random, including a write to the address being read.
    task automatic random_traffic(input int count);
        logic high;
        logic [3:0] phase;
        for (int index = 0; index < count; index++) begin
            high = 1'($random(seed));
            phase = 4'($random(seed));
            enable = 1'($random(seed));
            if (index % 7 == 3)
                cycle(high, phase, 1'b1, 5'(address_of(high, phase)), 12'($random(seed)), "write and read");
            else
                cycle(high, phase, 1'($random(seed)), 5'($random(seed)), 12'($random(seed)), "traffic");
        end
    endtask

    // Asserted between clock edges; the outputs must clear at once, with no clock.
    task automatic reset_pulse(input string where);
        #(PERIOD / 4);
        rst_n = 1'b0;
        model_reset();
        #1;
        count_unknown();
        compare(where);
        @(negedge clk);
        for (int index = 0; index < RESET_HOLD_CYCLES; index++)
            cycle(1'($random(seed)), 4'($random(seed)), 1'b1, 5'($random(seed)), 12'($random(seed)),
                  "reset held");
        rst_n = 1'b1;
    endtask

    initial begin
        #(PERIOD * TIMEOUT_CYCLES);
        $fatal(1, "decoder_tb: no end after %0d cycles", TIMEOUT_CYCLES);
    end

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up reset before any clock edge, with enable high while reset is clocked
        #(PERIOD);
        rst_n = 1'b0;
        model_reset();
        #1;
        count_unknown();
        compare("power-up reset");
        #(PERIOD);
        count_unknown();
        compare("power-up reset held");
        clock_running = 1'b1;
        @(negedge clk);
        enable = 1'b1;
        for (int index = 0; index < RESET_HOLD_CYCLES; index++)
            cycle(1'($random(seed)), 4'($random(seed)), 1'b1, 5'($random(seed)), 12'($random(seed)),
                  "power-up reset clocked");
        enable = 1'b0;
        rst_n = 1'b1;

        // cleared table, then enable raised before a load
        read_all();
        enable_steps("enable before load");
        load_random(RANDOM_LOADS);
        read_all();

        // enable low through a full load and raised after it
        enable = 1'b0;
        load_all();
        read_all();
        enable_steps("enable after load");
        read_all();
        random_traffic(RANDOM_CYCLES / 2);

        // reset in the middle of a run with enable high, then the table must read back cleared
        enable = 1'b1;
        reset_pulse("reset in run");
        read_all();
        load_all();
        random_traffic(RANDOM_CYCLES / 2);
        read_all();

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("reset_unknown = %0d", reset_unknown);
        $finish;
    end

endmodule
