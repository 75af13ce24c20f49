* lustick_case_rbuf: resistor-only two-port cell for tests/test_spef.py
.subckt lustick_case_rbuf Y A
R1 A Y 1k
.ends lustick_case_rbuf
