// ==============================================================================
// balance_shell.sv  Co-simulation wrapper of the balance logic
// ==============================================================================

`timescale 1ns / 1ps

// d_cosim lists vector bits from the most significant down, so the first node
// of each bracket on the instance line is inputs[13] or outputs[23].
module balance_shell (
    input  logic [13:0] inputs,
    output logic [23:0] outputs
);

  // Resolve bridge unknowns
  // An adc_bridge reports unknown while its input crosses the band between its
  // thresholds. Each such input is taken as 0 here, and rst_n as released, so
  // an edge that crosses slowly is seen once. always_comb also runs at time 0,
  // after the flops wait for their edges, so a reset held from the start of the
  // analog run is not lost.
  // Bits are picked by shift and mask because Icarus cannot yet time a select
  // inside an always_comb process.
  function automatic logic [13:0] resolve(input logic [13:0] levels);
    logic [13:0] bit_mask;
    resolve = 14'd0;
    for (int bit_index = 0; bit_index < 13; bit_index++) begin
      bit_mask = 14'd1 << bit_index;
      if (bit_index == 12 ? (levels & bit_mask) !== 14'd0 : (levels & bit_mask) === bit_mask)
        resolve = resolve | bit_mask;
    end
  endfunction

  logic [13:0] resolved;

  always_comb resolved = resolve(inputs);

  balance_ctrl logic_core (
      .clk          (inputs[13]),
      .rst_n        (resolved[12]),
      .stim_en      (resolved[11]),
      .cath_code    (resolved[10:5]),
      .trim_start   (resolved[4:2]),
      .hi           (resolved[1]),
      .lo           (resolved[0]),
      .sink_bits    (outputs[23:18]),
      .sink_on      (outputs[17]),
      .source_bits  (outputs[16:11]),
      .source_extra (outputs[10:8]),
      .source_on    (outputs[7]),
      .anod_code    (outputs[6:0])
  );

endmodule
