// SAR and EF control testbench

`timescale 1ns / 1ps

module tb_sar_ef_ctrl;

    parameter BITS = 12;
    parameter SAMPLE_CYCLES = 10;
    parameter RESET_CYCLES = 4;
    parameter EVALUATE_CYCLES = 4;
    parameter SETTLE_CYCLES = 3;
    parameter OUTPUT_CYCLES = 5;
    parameter CLOCK_MHZ = 200;
    parameter real TDEC = 12.0;
    parameter RESET_HOLD = 3;
    parameter PROGRESS_EVERY = 256;

    localparam MSB = BITS - 1;
    localparam BIT_SLOT = EVALUATE_CYCLES + SETTLE_CYCLES;
    localparam FIRST_WINDOW = SAMPLE_CYCLES + RESET_CYCLES;
    localparam PERIOD = FIRST_WINDOW + BITS * EVALUATE_CYCLES + MSB * SETTLE_CYCLES + OUTPUT_CYCLES;
    localparam OUTPUT_START = PERIOD - OUTPUT_CYCLES;
    localparam real HALF_PERIOD = 500.0 / CLOCK_MHZ;
    localparam integer DOUT_LIMIT = (1 << (BITS + 1)) - 1;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg ef_on = 1'b0;
    reg outp = 1'b0;
    wire outn = ~outp;

    wire sample;
    wire subrst;
    wire clkc;
    wire [MSB:0] p;
    wire [MSB:0] n;
    wire signed [BITS+1:0] dout;
    wire dvalid;

    sar_ef_ctrl #(
        .BITS(BITS),
        .SAMPLE_CYCLES(SAMPLE_CYCLES),
        .RESET_CYCLES(RESET_CYCLES),
        .EVALUATE_CYCLES(EVALUATE_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .OUTPUT_CYCLES(OUTPUT_CYCLES)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .ef_on(ef_on),
        .outp(outp),
        .outn(outn),
        .sample(sample),
        .subrst(subrst),
        .clkc(clkc),
        .p(p),
        .n(n),
        .dout(dout),
        .dvalid(dvalid)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // vectors
    string path;
    integer block_mode[$];
    integer block_first[$];
    integer block_line[$];
    reg [MSB:0] vector_decisions[$];
    integer vector_dout[$];
    integer vector_line[$];

    // position in the run, for messages
    integer conversion = -1;
    integer cycle = 0;
    integer checked = 0;
    integer passed = 0;

    // comparator model
    // The latch holds its decision and takes the next one TDEC after CLKC rises. TDEC is not
    // checked against the evaluate window, so a late comparator shows up as wrong decisions.
    reg [MSB:0] comparator_decisions = 0;
    integer comparator_index = 0;

    always @(posedge clkc) begin
        if (comparator_index < BITS)
            outp <= #(TDEC) comparator_decisions[MSB - comparator_index];
        comparator_index = comparator_index + 1;
    end

    // report a failure at the current conversion and cycle
    task fail(input string what);
        if (conversion < 0)
            $fatal(1, "sar_ef_ctrl: FAIL %s", what);
        else
            $fatal(1, "sar_ef_ctrl: FAIL conversion %0d (%s line %0d), cycle %0d: %s",
                   conversion + 1, path, vector_line[conversion], cycle, what);
    endtask

    task fail_line(input integer number, input string what, input string text);
        $fatal(1, "sar_ef_ctrl: FAIL %s line %0d: %s: \"%s\"", path, number, what, text);
    endtask

    // split a line into at most three fields
    string fields[0:2];
    integer field_count;

    // compare with codes, because Icarus reads "\r" as a plain r
    function automatic bit is_space(input byte character);
        return character == 8'h20 || character == 8'h09 || character == 8'h0d || character == 8'h0a;
    endfunction

    task split_line(input string text);
        integer index;
        integer start;
        field_count = 0;
        index = 0;
        while (index < text.len()) begin
            if (is_space(text[index])) begin
                index = index + 1;
            end else begin
                start = index;
                while (index < text.len() && !is_space(text[index]))
                    index = index + 1;
                if (field_count < 3)
                    fields[field_count] = text.substr(start, index - 1);
                field_count = field_count + 1;
            end
        end
    endtask

    // parse a signed decimal and the decision characters
    task parse_integer(input string text, output bit ok, output integer value);
        integer index;
        integer digits;
        bit negative;
        ok = 0;
        value = 0;
        index = 0;
        negative = 0;
        if (text.len() > 0 && (text[0] == "-" || text[0] == "+")) begin
            negative = text[0] == "-";
            index = 1;
        end
        digits = text.len() - index;
        if (digits < 1 || digits > 9)
            return;
        for (; index < text.len(); index = index + 1) begin
            if (text[index] < "0" || text[index] > "9")
                return;
            value = value * 10 + (text[index] - "0");
        end
        if (negative)
            value = -value;
        ok = 1;
    endtask

    task parse_decisions(input string text, output bit ok, output reg [MSB:0] decisions);
        integer index;
        ok = 0;
        decisions = 0;
        if (text.len() != BITS)
            return;
        for (index = 0; index < BITS; index = index + 1) begin
            if (text[index] == "1")
                decisions[MSB - index] = 1'b1;
            else if (text[index] != "0")
                return;
        end
        ok = 1;
    endtask

    // read the vector file
    task read_vectors;
        integer file;
        integer number;
        integer value;
        reg [MSB:0] decisions;
        bit ok;
        string text;

        if (!$value$plusargs("vectors=%s", path))
            fail("no vector file, give +vectors=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            fail($sformatf("cannot open vector file %s", path));

        number = 0;
        while ($fgets(text, file)) begin
            number = number + 1;
            while (text.len() > 1 && is_space(text[text.len() - 1]))
                text = text.substr(0, text.len() - 2);
            split_line(text);
            if (field_count == 0 || fields[0][0] == "#")
                continue;
            if (fields[0] == "reset") begin
                if (field_count != 2 || (fields[1] != "0" && fields[1] != "1"))
                    fail_line(number, "expected reset 0 or reset 1", text);
                if (block_first.size() > 0 && block_first[block_first.size() - 1] == vector_dout.size())
                    fail_line(number, "the block above holds no conversions", text);
                block_mode.push_back(fields[1] == "1");
                block_first.push_back(vector_dout.size());
                block_line.push_back(number);
            end else begin
                if (field_count != 2)
                    fail_line(number, $sformatf("expected %0d decisions and a dout", BITS), text);
                parse_decisions(fields[0], ok, decisions);
                if (!ok)
                    fail_line(number, $sformatf("decisions must be %0d characters of 0 and 1", BITS), text);
                parse_integer(fields[1], ok, value);
                if (!ok)
                    fail_line(number, "dout is not a signed decimal", text);
                if (value > DOUT_LIMIT || value < -DOUT_LIMIT)
                    fail_line(number, $sformatf("dout outside +-%0d", DOUT_LIMIT), text);
                if (block_first.size() == 0)
                    fail_line(number, "conversion before the first reset line", text);
                vector_decisions.push_back(decisions);
                vector_dout.push_back(value);
                vector_line.push_back(number);
            end
        end
        $fclose(file);

        if (vector_dout.size() == 0)
            fail($sformatf("no conversions in %s", path));
        if (block_first[block_first.size() - 1] == vector_dout.size())
            fail($sformatf("%s line %0d: the last block holds no conversions", path, block_line[block_line.size() - 1]));
        $display("  read %0d conversions in %0d blocks from %s", vector_dout.size(), block_mode.size(), path);
    endtask

    // expected timing of every cycle in a conversion
    reg cycle_sample [0:PERIOD-1];
    reg cycle_clkc [0:PERIOD-1];
    reg [MSB:0] cycle_decided [0:PERIOD-1];
    reg [MSB:0] cycle_held [0:PERIOD-1];

    task build_timing;
        integer index;
        integer offset;
        integer decided;
        for (index = 0; index < PERIOD; index = index + 1) begin
            offset = index - FIRST_WINDOW;
            cycle_sample[index] = index < SAMPLE_CYCLES;
            cycle_clkc[index] = offset >= 0 && offset / BIT_SLOT < BITS && offset % BIT_SLOT < EVALUATE_CYCLES;
            decided = offset < EVALUATE_CYCLES ? 0 : (offset - EVALUATE_CYCLES) / BIT_SLOT + 1;
            cycle_decided[index] = ~({BITS{1'b1}} >> (decided > BITS ? BITS : decided));
            cycle_held[index] = index <= SAMPLE_CYCLES ? {1'b0, {MSB{1'b1}}} : 0;
        end
    endtask

    function automatic string bit_state(input [1:0] state);
        case (state)
            2'b10: return "p";
            2'b01: return "n";
            2'b00: return "VCM";
            default: return $sformatf("p=%b n=%b", state[1], state[0]);
        endcase
    endfunction

    // check every output in one cycle of a conversion
    integer dvalid_count;

    task check_cycle(input reg [MSB:0] decisions, input reg [MSB:0] previous_p, input reg [MSB:0] previous_n,
                     input integer expected_dout);
        reg [MSB:0] expected_p;
        reg [MSB:0] expected_n;
        expected_p = (decisions & cycle_decided[cycle]) | (previous_p & cycle_held[cycle]);
        expected_n = (~decisions & cycle_decided[cycle]) | (previous_n & cycle_held[cycle]);
        if ({sample, subrst, clkc, dvalid, p, n}
                !== {cycle_sample[cycle], cycle_sample[cycle], cycle_clkc[cycle], 1'b0, expected_p, expected_n})
            explain_cycle(expected_p, expected_n, expected_dout);
        if (cycle == PERIOD - 1 && dvalid_count != 1)
            fail("no dvalid in the output phase");
    endtask

    // find what differed, or count a valid dout
    task explain_cycle(input reg [MSB:0] expected_p, input reg [MSB:0] expected_n, input integer expected_dout);
        integer bit_index;

        if (sample !== cycle_sample[cycle])
            fail($sformatf("sample is %b, expected %b (sampling lasts %0d cycles)",
                           sample, cycle_sample[cycle], SAMPLE_CYCLES));
        if (subrst !== sample)
            fail($sformatf("subrst is %b while sample is %b", subrst, sample));
        if (clkc !== cycle_clkc[cycle])
            fail($sformatf("clkc is %b, expected %b (%0d windows of %0d cycles from cycle %0d, %0d apart)",
                           clkc, cycle_clkc[cycle], BITS, EVALUATE_CYCLES, FIRST_WINDOW, BIT_SLOT));

        if ((p & n) !== 0)
            fail($sformatf("p and n both asserted (p %b, n %b)", p, n));
        for (bit_index = MSB; bit_index >= 0; bit_index = bit_index - 1)
            if (p[bit_index] !== expected_p[bit_index] || n[bit_index] !== expected_n[bit_index])
                fail($sformatf("bit %0d at %s, expected %s (p %b, n %b)", bit_index,
                               bit_state({p[bit_index], n[bit_index]}),
                               bit_state({expected_p[bit_index], expected_n[bit_index]}), p, n));

        if (dvalid !== 1'b1)
            fail($sformatf("dvalid is %b", dvalid));
        if (cycle < OUTPUT_START)
            fail($sformatf("dvalid before the output phase (cycle %0d)", OUTPUT_START));
        if (dvalid_count > 0)
            fail("dvalid high for a second cycle");
        if (dout !== expected_dout[BITS+1:0])
            fail($sformatf("dout %0d (%b), expected %0d (%b)", dout, dout, expected_dout,
                           expected_dout[BITS+1:0]));
        dvalid_count = dvalid_count + 1;
    endtask

    // run every block
    integer block;
    integer last;
    integer wait_cycles;
    reg [MSB:0] decisions;
    reg [MSB:0] previous_p;
    reg [MSB:0] previous_n;
    integer expected_dout;

    initial begin
        read_vectors;
        build_timing;

        for (block = 0; block < block_mode.size(); block = block + 1) begin
            rst_n = 1'b0;
            ef_on = block_mode[block];
            repeat (RESET_HOLD) @(negedge clk);
            rst_n = 1'b1;

            // wait for the first sampling phase
            conversion = -1;
            wait_cycles = 0;
            do begin
                @(negedge clk);
                wait_cycles = wait_cycles + 1;
                if (wait_cycles > PERIOD)
                    fail($sformatf("no sampling phase within %0d cycles of reset in block %0d (%s line %0d)",
                                   PERIOD, block, path, block_line[block]));
                if (!sample && (clkc !== 1'b0 || dvalid !== 1'b0 || p !== 0 || n !== 0))
                    fail($sformatf("outputs active before the first sampling phase of block %0d", block));
            end while (sample !== 1'b1);

            last = block + 1 < block_mode.size() ? block_first[block + 1] : vector_dout.size();
            previous_p = 0;
            previous_n = 0;
            for (conversion = block_first[block]; conversion < last; conversion = conversion + 1) begin
                decisions = vector_decisions[conversion];
                expected_dout = vector_dout[conversion];
                comparator_decisions = decisions;
                comparator_index = 0;
                dvalid_count = 0;
                for (cycle = 0; cycle < PERIOD; cycle = cycle + 1) begin
                    if (cycle > 0)
                        @(negedge clk);
                    check_cycle(decisions, previous_p, previous_n, expected_dout);

                    // invert ef_on inside the conversion, so a control that reads it after the start fails
                    if (cycle == 1)
                        ef_on = !block_mode[block];
                    if (cycle == PERIOD - 2)
                        ef_on = block_mode[block];
                end

                // hold the LSB decisions through the next sampling phase with shaping on
                if (block_mode[block]) begin
                    previous_p = decisions;
                    previous_n = ~decisions;
                end
                checked = checked + 1;
                if (checked % PROGRESS_EVERY == 0)
                    $display("  %0d of %0d conversions", checked, vector_dout.size());
                if (conversion + 1 < last)
                    @(negedge clk);
            end
        end

        passed = 1;
        $finish;
    end

    // print the verdict last, also after $fatal
    final begin
        if (passed)
            $display("sar_ef_ctrl: PASS, %0d conversions in %0d blocks", vector_dout.size(), block_mode.size());
        else
            $display("sar_ef_ctrl: FAIL after %0d good conversions", checked);
    end

endmodule
