// Horam controller self-checking testbench
`timescale 1ns/1ps

module controller_tb;

  parameter int SEEDS = 4;
  parameter int CYCLES = 2500;
  parameter int RESETS = 12;

  localparam realtime PERIOD = 10.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        sleep = 1'b1;
  logic        req = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] wdata = 16'd0;
  logic        ready;
  logic [15:0] rdata;
  logic        rvalid;
  logic        mem_pd;
  logic        mem_cs;
  logic        mem_we;
  logic [3:0]  mem_a;
  logic [15:0] mem_d;
  logic [15:0] mem_q;

  horam_ctrl dut (
    .clk, .rst_n, .sleep, .req, .we, .addr, .wdata,
    .ready, .rdata, .rvalid,
    .mem_pd, .mem_cs, .mem_we, .mem_a, .mem_d, .mem_q
  );

  horam_macro macro (
    .PD(mem_pd), .CLK(clk), .CS(mem_cs), .WE(mem_we), .A(mem_a), .D(mem_d), .Q(mem_q)
  );

  // Scoreboard state
  // Index 0 of the history is the request taken at the last edge, index 1
  // the one before it.
  logic [15:0] expected [0:15];
  bit          known [0:15];
  int          due_cycle [$];
  logic [3:0]  due_addr [$];
  logic [15:0] due_data [$];
  bit          due_known [$];

  int          cycle = 0;
  bit          took [0:1];
  bit          took_read [0:1];
  logic [3:0]  took_addr [0:1];
  bit          pd_model = 1'b1;

  int          failures = 0;
  int          checks = 0;
  int          reads_checked = 0;
  int          reads_unknown = 0;
  int          writes_taken = 0;
  int          pd_rises = 0;
  int          sleeps_on_access = 0;
  int          sleeps_on_capture = 0;
  int          resets_high = 0;
  int          resets_low = 0;
  int          forgotten = 0;
  integer      rng = 1;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s", $realtime, what);
  endtask

  task automatic check(input bit good, input string what);
    checks++;
    if (!good)
      fail(what);
  endtask

  function automatic int unsigned draw(input int unsigned range);
    return $unsigned($random(rng)) % range;
  endfunction

  always #(PERIOD / 2) clk = ~clk;

  // Book each edge
  // The requests and the PD reference are taken from the inputs as the
  // controller samples them, before its own outputs move.
  always @(posedge clk) begin
    bit take;
    bit busy;

    cycle++;
    take = 1'b0;
    if (rst_n === 1'b1) begin
      check(ready === !sleep, $sformatf("ready %b with sleep %b", ready, sleep));
      take = (req === 1'b1) && (ready === 1'b1);
      busy = took[0] || (took[1] && took_read[1]);

      if (sleep === 1'b1 && took[0])
        sleeps_on_access++;
      else if (sleep === 1'b1 && took[1] && took_read[1])
        sleeps_on_capture++;

      if (pd_model)
        pd_model = sleep;
      else if (sleep && !busy) begin
        pd_model = 1'b1;
        pd_rises++;
      end

      if (take && we) begin
        expected[addr] = wdata;
        known[addr] = 1'b1;
        writes_taken++;
      end else if (take) begin
        due_cycle.push_back(cycle + 2);
        due_addr.push_back(addr);
        due_data.push_back(expected[addr]);
        due_known.push_back(known[addr]);
      end
    end

    took[1] = took[0];
    took_read[1] = took_read[0];
    took_addr[1] = took_addr[0];
    took[0] = take;
    took_read[0] = take && !we;
    took_addr[0] = addr;
  end

  // Check the outputs after each edge
  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      check(mem_pd === pd_model, $sformatf("mem_pd %b, expected %b", mem_pd, pd_model));
      if (due_cycle.size() > 0 && due_cycle[0] == cycle) begin
        check(rvalid === 1'b1, $sformatf("no rvalid for the read of word %0d", due_addr[0]));
        if (due_known[0]) begin
          reads_checked++;
          check(rdata === due_data[0],
                $sformatf("word %0d read %h, expected %h", due_addr[0], rdata, due_data[0]));
        end else begin
          reads_unknown++;
        end
        void'(due_cycle.pop_front());
        void'(due_addr.pop_front());
        void'(due_data.pop_front());
        void'(due_known.pop_front());
      end else begin
        check(rvalid === 1'b0, $sformatf("rvalid %b with no read due", rvalid));
      end
    end else begin
      check(mem_pd === 1'b1 && rvalid === 1'b0 && ready === 1'b0,
            $sformatf("in reset: mem_pd %b, rvalid %b, ready %b", mem_pd, rvalid, ready));
    end
  end

  // Forget what a reset cuts short
  // A reset during an access leaves the addressed word undefined, so the
  // words of both requests still in flight are forgotten and their reads
  // are dropped.
  always @(negedge rst_n) begin
    for (int i = 0; i < 2; i++) begin
      if (took[i] && known[took_addr[i]]) begin
        known[took_addr[i]] = 1'b0;
        forgotten++;
      end
      took[i] = 1'b0;
      took_read[i] = 1'b0;
    end
    due_cycle.delete();
    due_addr.delete();
    due_data.delete();
    due_known.delete();
    pd_model = 1'b1;
  end

  // Drive one request just after the edge
  task automatic drive(input bit sleep_in, input bit req_in, input bit we_in,
                       input logic [3:0] addr_in, input logic [15:0] data_in);
    @(posedge clk);
    #1;
    sleep = sleep_in;
    req = req_in;
    we = we_in;
    addr = addr_in;
    wdata = data_in;
  endtask

  task automatic idle(input int count, input bit sleep_in);
    repeat (count)
      drive(sleep_in, 1'b0, 1'b0, 4'(draw(16)), 16'(draw(65536)));
  endtask

  task automatic write(input logic [3:0] a, input logic [15:0] d);
    drive(1'b0, 1'b1, 1'b1, a, d);
  endtask

  task automatic read(input logic [3:0] a);
    drive(1'b0, 1'b1, 1'b0, a, 16'(draw(65536)));
  endtask

  // Reset with CLK high or low
  // With CLK high the reset lands during the access that the rising edge
  // started, and its word is undefined afterwards.
  task automatic reset_during_access(input bit high);
    int unsigned offset;
    write(4'(draw(16)), 16'(draw(65536)));
    read(4'(draw(16)));
    drive(1'b0, 1'b1, draw(2), 4'(draw(16)), 16'(draw(65536)));
    @(posedge clk);
    offset = 500 + draw(3500);
    if (!high)
      offset += 5000;
    #(offset / 1000.0);
    if (high)
      resets_high++;
    else
      resets_low++;
    rst_n = 1'b0;
    req = 1'b0;
    repeat (1 + draw(3))
      @(negedge clk);
    #(1 + draw(3));
    rst_n = 1'b1;
    sleep = 1'b0;
  endtask

  // Run directed sequences and random traffic
  task automatic one_seed(input int seed);
    rng = seed;
    $display("controller: seed %0d", seed);

    // Wake and write every word, then read them back
    rst_n = 1'b0;
    repeat (2)
      @(negedge clk);
    rst_n = 1'b1;
    idle(2, 1'b1);
    for (int w = 0; w < 16; w++)
      write(4'(w), 16'(draw(65536)));
    for (int w = 0; w < 16; w++)
      read(4'(w));

    // Ask for power-down with a read, a write or a capture in flight
    for (int gap = 1; gap <= 3; gap++) begin
      read(4'(draw(16)));
      idle(gap - 1, 1'b0);
      idle(4, 1'b1);
      write(4'(draw(16)), 16'(draw(65536)));
      idle(gap - 1, 1'b0);
      idle(4, 1'b1);
      read(4'(draw(16)));
      read(4'(draw(16)));
      idle(gap - 1, 1'b0);
      idle(2, 1'b1);
    end

    // Request with sleep held, so nothing is taken
    repeat (4)
      drive(1'b1, 1'b1, draw(2), 4'(draw(16)), 16'(draw(65536)));

    // Wake and sleep back to back
    for (int i = 0; i < 24; i++)
      drive(i[0], 1'b1, draw(2), 4'(draw(16)), 16'(draw(65536)));
    for (int i = 0; i < 24; i++)
      drive(i[1], 1'b1, draw(2), 4'(draw(16)), 16'(draw(65536)));

    // Random traffic with power-down in the middle
    begin
      int sleep_left = 0;
      for (int i = 0; i < CYCLES; i++) begin
        if (sleep_left > 0)
          sleep_left--;
        else if (draw(100) < 4)
          sleep_left = 1 + draw(12);
        drive(sleep_left > 0, draw(100) < 75, draw(2), 4'(draw(16)), 16'(draw(65536)));
      end
    end
    idle(3, 1'b0);
    $display("controller: seed %0d traffic done, %0d checks, %0d failures", seed, checks, failures);

    // Reset during accesses
    for (int i = 0; i < RESETS; i++) begin
      reset_during_access(i % 3 != 2);
      idle(1 + draw(3), 1'b0);
      for (int j = 0; j < 8; j++)
        drive(1'b0, 1'b1, draw(2), 4'(draw(16)), 16'(draw(65536)));
    end

    // Read every word back after the resets
    for (int w = 0; w < 16; w++)
      read(4'(w));
    idle(4, 1'b0);
    idle(3, 1'b1);
    $display("controller: seed %0d resets done, %0d checks, %0d failures", seed, checks, failures);
  endtask

  // Assert reset by an edge, so the controller's asynchronous reset acts
  initial begin
    $timeformat(-9, 3, " ns", 0);
    #0.5 rst_n = 1'b0;
    for (int w = 0; w < 16; w++)
      known[w] = 1'b0;
    took = '{1'b0, 1'b0};
    took_read = '{1'b0, 1'b0};

    for (int seed = 1; seed <= SEEDS; seed++)
      one_seed(seed);

    // Require every sequence to have happened
    check(reads_checked > 0, "no read was checked");
    check(writes_taken > 0, "no write was taken");
    check(pd_rises > 0, "no power-down");
    check(sleeps_on_access > 0, "no sleep request with an access in flight");
    check(sleeps_on_capture > 0, "no sleep request with a capture in flight");
    check(resets_high > 0 && resets_low > 0, "no reset during an access");
    check(forgotten > 0, "no word was forgotten after a reset");
    check(macro.reads > 0 && macro.writes > 0, "the macro saw no access");
    check(macro.cuts > 0, "no reset cut an access short");

    failures += macro.errors;
    $display("controller: %0d cycles, %0d writes, %0d reads checked, %0d reads of forgotten words",
             cycle, writes_taken, reads_checked, reads_unknown);
    $display("controller: %0d power-downs, %0d sleeps on an access, %0d on a capture, %0d resets with CLK high, %0d low",
             pd_rises, sleeps_on_access, sleeps_on_capture, resets_high, resets_low);
    $display("controller: %0d accesses cut short by reset, %0d checks, %0d macro pin-rule flags",
             macro.cuts, checks, macro.errors);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
