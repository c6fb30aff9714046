module top(a, b, r, y);
  input a, b, r;
  output y;
  egmull__c2r_1 u1 (.A(a), .B(b), .R(r), .Y(y));
endmodule
