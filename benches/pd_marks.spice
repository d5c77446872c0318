* written by tools/marks.py for benches/pd.sp
vmarks marks 0 pwl(0 0 1.98e-06 0 1.99e-06 0.001 2e-06 0 2.01e-06 0.001 2.02e-06 0 2.03e-06 0.001 2.04e-06 0 2.05e-06 0.001 2.06e-06 0 2.07e-06 0.001 2.08e-06 0 2.09e-06 0.001 2.1e-06 0 6.98e-06 0 6.99e-06 0.001 7e-06 0 7.01e-06 0.001 7.02e-06 0 7.03e-06 0.001 7.04e-06 0 7.05e-06 0.001 7.06e-06 0 7.07e-06 0.001 7.08e-06 0 7.09e-06 0.001 7.1e-06 0 1.198e-05 0 r=1.98e-06)
rmarks marks 0 1k
