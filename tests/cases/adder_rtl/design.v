// adder_rtl    written by chops.cases (python -m chops cases)

module adder_rtl (a, b, sum, carry, less, equal);
  input  [3:0] a;
  input  [3:0] b;
  output [3:0] sum;
  output       carry;
  output       less;
  output       equal;

  assign {carry, sum} = a + b;
  assign less = a < b;
  assign equal = a == b;
endmodule
