* written by tools/marks.py for benches/chop_follower.sp
vmarks marks 0 pwl(0 0 9.98e-06 0 9.99e-06 0.001 1e-05 0 1.001e-05 0.001 1.002e-05 0 1.003e-05 0.001 1.004e-05 0 1.005e-05 0.001 1.006e-05 0 1.007e-05 0.001 1.008e-05 0 1.009e-05 0.001 1.01e-05 0 2.123e-05 0 2.124e-05 0.001 2.125e-05 0 2.126e-05 0.001 2.127e-05 0 2.128e-05 0.001 2.129e-05 0 2.13e-05 0.001 2.131e-05 0 2.132e-05 0.001 2.133e-05 0 2.134e-05 0.001 2.135e-05 0 3.498e-05 0 r=9.98e-06)
rmarks marks 0 1k
