// ------------------------------------------------------------------
// rx_count_groups.sv: ones in each byte of a vector
// ------------------------------------------------------------------
module rx_count_groups #(
  parameter int GROUPS = 4
) (
  input  logic [8*GROUPS-1:0] bits,
  output logic [4*GROUPS-1:0] counts
);

  // pairs, quads, then the byte, as a tree
  always_comb begin
    logic [1:0] pairs [4];
    logic [2:0] quads [2];
    for (int group = 0; group < GROUPS; group++) begin
      for (int index = 0; index < 4; index++)
        pairs[index] = {1'b0, bits[8 * group + 2 * index]} + {1'b0, bits[8 * group + 2 * index + 1]};
      for (int index = 0; index < 2; index++)
        quads[index] = {1'b0, pairs[2 * index]} + {1'b0, pairs[2 * index + 1]};
      counts[4 * group +: 4] = {1'b0, quads[0]} + {1'b0, quads[1]};
    end
  end

endmodule
