// Tank-code register testbench
`timescale 1ns / 1ps

module logic_tb;

    localparam int SEED = 5200;
    localparam int RANDOM_OPERATIONS = 4000;
    localparam int WIDTH = 7;
    localparam logic [WIDTH-1:0] RESET_WORD = {4'b1000, 3'b100};

    // sclk timing
    // Set-up and hold are both 10 ns at 50 MHz, because sdata moves on the falling edge.
    localparam real HALF_PERIOD = 10.0;
    // Note that le rises 10 ns after the last rising sclk, the least the host may leave, and the next
    // rising sclk comes 20 ns after le rises.
    localparam real LE_DELAY = 10.0;
    localparam real LE_WIDTH = 10.0;
    localparam real SETTLE = 2.0;

    logic sclk;
    logic sdata;
    logic le;
    logic rst_n;
    logic [3:0] code;
    logic [2:0] trim;

    tank_code_register dut (
        .sclk(sclk),
        .sdata(sdata),
        .le(le),
        .rst_n(rst_n),
        .code(code),
        .trim(trim)
    );

    // reference model
    logic history[$];
    logic [WIDTH-1:0] expected;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    int seed = SEED;
    bit reset_seen = 1'b0;
    string sequence_name = "power-up";

    function automatic logic [WIDTH-1:0] model_word();
        logic [WIDTH-1:0] word;
        word = '0;
        // The latest bit lands in trim[0] and the one shifted six bits before it in code[3].
        for (int position = 0; position < WIDTH; position++)
            if (position < history.size())
                word[position] = history[history.size() - 1 - position];
        return word;
    endfunction

    function automatic int unknown_bits(input logic [WIDTH-1:0] value);
        int count;
        count = 0;
        for (int position = 0; position < WIDTH; position++)
            if (value[position] !== 1'b0 && value[position] !== 1'b1)
                count++;
        return count;
    endfunction

    // unknown monitor
    always @(code or trim or reset_seen)
        if (reset_seen && unknown_bits({code, trim}) != 0) begin
            unknown_outputs += unknown_bits({code, trim});
            $display("FAIL %s at %0t: unknown output, code 4'b%b trim 3'b%b",
                     sequence_name, $time, code, trim);
        end

    task automatic check(input string moment);
        checks++;
        if ({code, trim} !== expected) begin
            failures++;
            $display("FAIL %s, %s at %0t: code 4'b%b trim 3'b%b, expected code 4'b%b trim 3'b%b",
                     sequence_name, moment, $time, code, trim,
                     expected[WIDTH-1:3], expected[2:0]);
        end
    endtask

    // bus driver
    task automatic shift_bit(input logic value);
        sdata = value;
        #(HALF_PERIOD) sclk = 1'b1;
        history.push_back(value);
        if (history.size() > WIDTH)
            void'(history.pop_front());
        #(HALF_PERIOD) sclk = 1'b0;
    endtask

    task automatic shift_word(input logic [WIDTH-1:0] word);
        for (int position = WIDTH - 1; position >= 0; position--)
            shift_bit(word[position]);
    endtask

    // shift_bit returns on the falling sclk, half a period after the rising one.
    task automatic load();
        #(LE_DELAY - HALF_PERIOD) check("before le");
        le = 1'b1;
        expected = model_word();
        #(SETTLE) check("after le");
        #(LE_WIDTH - SETTLE) le = 1'b0;
    endtask

    task automatic write_word(input logic [3:0] code_bits, input logic [2:0] trim_bits);
        shift_word({code_bits, trim_bits});
        load();
    endtask

    task automatic clear_model();
        history.delete();
        expected = RESET_WORD;
    endtask

    task automatic reset_pulse(input real width);
        rst_n = 1'b0;
        clear_model();
        #(SETTLE) check("during reset");
        #(width - SETTLE) rst_n = 1'b1;
        reset_seen = 1'b1;
        #(SETTLE) check("after reset");
        #(HALF_PERIOD - SETTLE);
    endtask

    // directed sequences
    task automatic directed();
        // A reversed order loads code 7 trim 4, and swapped fields code 14 trim 1.
        sequence_name = "code 3 trim 6 shifted code[3] first";
        write_word(4'd3, 3'd6);

        sequence_name = "code 12 trim 1 shifted code[3] first";
        write_word(4'd12, 3'd1);

        sequence_name = "le straight after reset";
        reset_pulse(15.0);
        load();

        sequence_name = "all 128 words";
        for (int word = 0; word < 128; word++)
            write_word(word[6:3], word[2:0]);

        sequence_name = "trim alone";
        for (int step = 0; step < 8; step++)
            write_word(4'd8, step[2:0]);

        sequence_name = "le after two bits";
        write_word(4'b1010, 3'b101);
        shift_bit(1'b1);
        shift_bit(1'b1);
        load();

        sequence_name = "le after one bit";
        shift_bit(1'b0);
        load();

        sequence_name = "le after nine bits";
        shift_word({4'b0110, 3'b011});
        shift_bit(1'b1);
        shift_bit(1'b0);
        load();

        sequence_name = "back-to-back loads";
        write_word(4'b0110, 3'b010);
        load();
        load();
        write_word(4'b1001, 3'b001);
        write_word(4'b0101, 3'b110);

        // reset clear of sclk edges
        sequence_name = "reset in the middle of a shift";
        write_word(4'b1111, 3'b111);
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

        // rst_n pulses low and comes back while le is still high, so nothing reloads the
        // outputs until le rises again, and then it loads the cleared shift register.
        sequence_name = "reset while le is high";
        write_word(4'b0101, 3'b011);
        shift_word({4'b1010, 3'b110});
        #(LE_DELAY - HALF_PERIOD) le = 1'b1;
        expected = model_word();
        #(SETTLE) check("after le");
        rst_n = 1'b0;
        clear_model();
        #(SETTLE) check("during reset");
        rst_n = 1'b1;
        #(SETTLE) check("after reset");
        le = 1'b0;
        #(SETTLE) check("after le falls");
        #(HALF_PERIOD) load();

        // le inside reset
        sequence_name = "le during reset";
        write_word(4'b0011, 3'b001);
        shift_word({4'b1110, 3'b010});
        rst_n = 1'b0;
        clear_model();
        #(SETTLE) le = 1'b1;
        #(SETTLE) check("le high in reset");
        #(SETTLE) le = 1'b0;
        #(SETTLE) rst_n = 1'b1;
        #(SETTLE) check("after reset");
        #(HALF_PERIOD) write_word(4'b0001, 3'b010);

        sequence_name = "reset between loads";
        write_word(4'b0011, 3'b110);
        reset_pulse(40.0);
        write_word(4'b1100, 3'b011);
    endtask

    // random operations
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
                write_word(draw[6:3], draw[2:0]);
            else
                reset_pulse(5.0 + ($unsigned($random(seed)) % 30));
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        sclk = 1'b0;
        sdata = 1'b0;
        le = 1'b0;

        // power-up from x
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
