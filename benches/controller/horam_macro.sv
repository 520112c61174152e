// Horam macro model
`timescale 1ns/1ps

module horam_macro #(
  parameter realtime T_ACCESS = 6.0,
  parameter realtime T_MOVE   = 1.0
) (
  input  logic        PD,
  input  logic        CLK,
  input  logic        CS,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q
);

  logic [15:0] words [0:15];
  logic [15:0] latch;

  int          errors = 0;
  int          reads = 0;
  int          writes = 0;
  int          cuts = 0;
  int          read_ticket = 0;
  realtime     last_rise = -1.0;
  realtime     previous_rise = -1.0;
  realtime     pd_fall = 1.0e9;
  realtime     pd_rise = -1.0;
  realtime     last_capture = -1.0;
  bit          read_in_flight = 1'b0;
  bit          access_high = 1'b0;
  logic [3:0]  access_address;
  bit          pd_settled = 1'b0;

  task automatic flag(input string what);
    errors++;
    $display("macro: pin rule at %0t: %s", $realtime, what);
  endtask

  initial begin
    latch = 16'hxxxx;
    for (int w = 0; w < 16; w++)
      words[w] = 16'hxxxx;
  end

  // Clamp Q low in power-down
  assign Q = (PD === 1'b0) ? latch : (PD === 1'b1) ? 16'h0000 : 16'hxxxx;

  // Start an access at the rising edge
  // The header needs one whole cycle with PD low and CS low before the
  // first word line. An access is refused unless PD fell at or before the
  // previous rising edge, and its word is then lost or its read returns X.
  always @(posedge CLK) begin
    previous_rise = last_rise;
    last_rise = $realtime;
    if (read_in_flight)
      last_capture = $realtime;
    read_in_flight = 1'b0;
    access_high = 1'b0;

    if (CS === 1'b1 || (CS !== 1'b0 && PD !== 1'b1)) begin
      if (CS !== 1'b1 || PD !== 1'b0 || (^{WE, A}) === 1'bx) begin
        flag($sformatf("access with CS %b, PD %b, WE %b, A %b", CS, PD, WE, A));
        if (PD === 1'b0 && (^A) !== 1'bx)
          words[A] = 16'hxxxx;
        read_out(16'hxxxx);
      end else if (pd_fall > previous_rise) begin
        flag("access before the header has had its wake cycle");
        if (WE === 1'b1)
          words[A] = 16'hxxxx;
        else
          read_out(16'hxxxx);
      end else if (WE === 1'b1) begin
        writes++;
        words[A] = D;
        access_high = 1'b1;
        access_address = A;
      end else begin
        reads++;
        read_out(words[A]);
        read_in_flight = 1'b1;
        access_high = 1'b1;
        access_address = A;
      end
    end
  end

  // Put read data out t_acc after the edge
  // Q starts to move T_MOVE after the edge and is unknown until T_ACCESS.
  // A later read takes over the output, so its ticket cancels the earlier.
  task automatic read_out(input logic [15:0] data);
    int ticket;
    read_ticket++;
    ticket = read_ticket;
    fork
      begin
        #(T_MOVE);
        if (ticket == read_ticket)
          latch = 16'hxxxx;
        #(T_ACCESS - T_MOVE);
        if (ticket == read_ticket)
          latch = data;
      end
    join_none
  endtask

  // End the access at the falling edge
  always @(negedge CLK)
    access_high = 1'b0;

  // Check that the access pins hold while CLK is high
  // Reset forces CS low at once, with PD rising in the same instant, so a
  // CS fall that comes with PD rising is the controller's reset. An access
  // cut short while CLK is high leaves its word undefined.
  always @(CS) begin
    realtime moved;
    if (CLK === 1'b1 && $realtime > 0) begin
      moved = $realtime;
      #0.001;
      if (!(CS === 1'b0 && PD === 1'b1 && pd_rise == moved))
        flag("CS moved while CLK is high");
      cut_access();
    end
  end

  always @(WE or A or D) begin
    if (CLK === 1'b1 && $realtime > 0) begin
      flag($sformatf("WE, A or D moved while CLK is high (WE %b, A %h, D %h)", WE, A, D));
      cut_access();
    end
  end

  task automatic cut_access();
    if (access_high) begin
      cuts++;
      words[access_address] = 16'hxxxx;
      access_high = 1'b0;
    end
  endtask

  // Track PD
  // The output latch sits on the collapsed periphery, so Q is unknown after
  // a wake until the next read. PD moves at a rising edge except at reset,
  // which abandons the access in flight and is not flagged.
  always @(PD) begin
    if (PD === 1'b1) begin
      pd_rise = $realtime;
      latch = 16'hxxxx;
      read_ticket++;
      if ($realtime == last_rise && (read_in_flight || last_capture == $realtime))
        flag("PD rose at or before the capture edge of a read");
      else if ($realtime == last_rise && access_high)
        flag("PD rose at the edge of a write");
      if (CLK === 1'b1)
        cut_access();
      read_in_flight = 1'b0;
    end else begin
      pd_settled = 1'b0;
      if (PD === 1'b0)
        pd_fall = $realtime;
      else
        flag("PD unknown");
    end
  end

  // Check the pins in power-down
  // WE, A and D change at the falling edge, so they are judged once PD has
  // been high over a falling edge.
  always @(negedge CLK) begin
    if (PD === 1'b1) begin
      #0.1;
      if (PD === 1'b1)
        pd_settled = 1'b1;
    end
  end

  always @(pd_settled or WE or A or D) begin
    if (pd_settled && {WE, A, D} !== 21'd0)
      flag($sformatf("pin not low in power-down (WE %b, A %h, D %h)", WE, A, D));
  end

endmodule
