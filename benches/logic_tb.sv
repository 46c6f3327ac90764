// Self-checking testbench of the tank-code register against its own behavioural model
`timescale 1ns / 1ps

module logic_tb;

    localparam int SEED = 5200;
    localparam int RANDOM_OPERATIONS = 4000;
    localparam logic [3:0] RESET_CODE = 4'd8;

    // 50 MHz sclk; sdata moves on the falling edge, so set-up and hold are both 10 ns
    localparam real HALF_PERIOD = 10.0;
    // le rises 15 ns after the last rising sclk, holds for 20 ns, and the next rising sclk
    // comes at least 15 ns after it falls
    localparam real LE_DELAY = 5.0;
    localparam real LE_WIDTH = 20.0;
    localparam real LE_GAP = 5.0;
    localparam real SETTLE = 2.0;

    logic sclk;
    logic sdata;
    logic le;
    logic rst_n;
    logic [3:0] code;

    tank_code_register dut (
        .sclk(sclk),
        .sdata(sdata),
        .le(le),
        .rst_n(rst_n),
        .code(code)
    );

    // model: the bits shifted since reset, oldest first, and the code last loaded
    logic history[$];
    logic [3:0] expected;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    int seed = SEED;
    string sequence_name = "power-up";

    function automatic logic [3:0] model_word();
        logic [3:0] word;
        word = 4'd0;
        // the latest bit lands in code[0], the one shifted three bits before it in code[3]
        for (int position = 0; position < 4; position++)
            if (position < history.size())
                word[position] = history[history.size() - 1 - position];
        return word;
    endfunction

    function automatic int unknown_bits(input logic [3:0] value);
        int count;
        count = 0;
        for (int position = 0; position < 4; position++)
            if (value[position] !== 1'b0 && value[position] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic check(input string moment);
        int unknown;
        checks++;
        unknown = unknown_bits(code);
        unknown_outputs += unknown;
        if (code !== expected || unknown != 0) begin
            failures++;
            $display("FAIL %s, %s at %0t: code 4'b%b, expected 4'b%b (%0d)",
                     sequence_name, moment, $time, code, expected, expected);
        end
    endtask

    // bus driver, which also steps the model
    task automatic shift_bit(input logic value);
        sdata = value;
        #(HALF_PERIOD) sclk = 1'b1;
        history.push_back(value);
        if (history.size() > 4)
            void'(history.pop_front());
        #(HALF_PERIOD) sclk = 1'b0;
    endtask

    task automatic shift_word(input logic [3:0] word);
        for (int position = 3; position >= 0; position--)
            shift_bit(word[position]);
    endtask

    task automatic load();
        #(LE_DELAY - SETTLE) check("before le");
        #(SETTLE) le = 1'b1;
        expected = model_word();
        #(SETTLE) check("after le");
        #(LE_WIDTH - SETTLE) le = 1'b0;
        #(LE_GAP);
    endtask

    task automatic write_code(input logic [3:0] word);
        shift_word(word);
        load();
    endtask

    task automatic clear_model();
        history.delete();
        expected = RESET_CODE;
    endtask

    task automatic reset_pulse(input real width);
        rst_n = 1'b0;
        clear_model();
        #(SETTLE) check("during reset");
        #(width - SETTLE) rst_n = 1'b1;
        #(SETTLE) check("after reset");
        #(HALF_PERIOD - SETTLE);
    endtask

    // directed sequences
    task automatic directed();
        sequence_name = "0011 shifted code[3] first";
        write_code(4'b0011);

        sequence_name = "le straight after reset";
        reset_pulse(15.0);
        load();

        sequence_name = "all 16 codes";
        for (int word = 0; word < 16; word++)
            write_code(word[3:0]);

        sequence_name = "le after two bits";
        write_code(4'b1010);
        shift_bit(1'b1);
        shift_bit(1'b1);
        load();

        sequence_name = "le after one bit";
        shift_bit(1'b0);
        load();

        sequence_name = "back-to-back loads";
        write_code(4'b0110);
        load();
        load();
        write_code(4'b1001);
        write_code(4'b0101);

        // rst_n falls while sclk is high and rises with sclk low, clear of both edges
        sequence_name = "reset in the middle of a shift";
        write_code(4'b1111);
        shift_bit(1'b1);
        shift_bit(1'b1);
        sdata = 1'b1;
        #(HALF_PERIOD) sclk = 1'b1;
        history.push_back(1'b1);
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        clear_model();
        #(SETTLE) check("during reset");
        #(HALF_PERIOD / 2 - SETTLE) sclk = 1'b0;
        #(HALF_PERIOD / 2) rst_n = 1'b1;
        #(SETTLE) check("after reset");
        #(HALF_PERIOD / 2 - SETTLE);
        shift_bit(1'b0);
        shift_bit(1'b1);
        load();

        sequence_name = "reset between loads";
        write_code(4'b0011);
        reset_pulse(40.0);
        write_code(4'b1100);
    endtask

    // random operations from the fixed seed
    task automatic random_sequences();
        int choice;
        logic [31:0] draw;
        for (int operation = 0; operation < RANDOM_OPERATIONS; operation++) begin
            $sformat(sequence_name, "random operation %0d", operation);
            choice = $unsigned($random(seed)) % 100;
            draw = $random(seed);
            if (choice < 55)
                shift_bit(draw[0]);
            else if (choice < 75)
                load();
            else if (choice < 95)
                write_code(draw[3:0]);
            else
                reset_pulse(5.0 + ($unsigned($random(seed)) % 30));
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        sclk = 1'b0;
        sdata = 1'b0;
        le = 1'b0;

        // power-up: rst_n comes out of x low, is held, and released
        #5 reset_pulse(50.0);

        directed();
        random_sequences();

        sequence_name = "final reset";
        reset_pulse(20.0);

        if (checks == 0)
            $display("FAIL no checks ran");
        $display("checks run: %0d", checks);
        $display("failures = %0d", failures + (checks == 0));
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
