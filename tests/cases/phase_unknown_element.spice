* Cell with a controlled source
.subckt odd a b
e1 a 0 b 0 2
.ends odd
