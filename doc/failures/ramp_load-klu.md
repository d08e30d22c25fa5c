# ramp_load: KLU stalls on the bench ramp loaded by a crowd

In the fresh-clone CI run of commit 29d132c, ramp_load at tt had not finished after its 45-minute limit, so the unit ended SIGNOFF FAIL. Every other item of the unit passed. In an earlier local run with Sparse the same deck had taken 16 minutes.

The deck then held two columns of twelve units, each on its own bench ramp, with the (0.23, 0.2) pair beside eleven dark units in one column and beside eleven bright units (0.2 V) in the other. Copies of CI's deck were run at tt, one thread each. With Sparse it finished in 11.8 minutes. With KLU it had not finished after 35 minutes, when it was stopped. The flags deck, which has twelve units on the bench ramp but no crowd, runs faster with KLU (8.6 minutes against 15 for Sparse, in copies of CI's deck at tt run side by side). The cause inside KLU was not found. What sets ramp_load apart from flags is its 22 bright comparators, which trip together at 0.2 V on the bench ramp's ideal follower and 1 kohm, but that was not isolated in a run of its own.

Fix, in two parts:
- The deck is now one column with two conversions. The neighbours are dark in the first conversion, and their level steps to 0.2 V just before the second conversion's reset. The pair is the same unit in both. With KLU this form also stalled: it had not finished after 28 minutes, when it was stopped.
- The deck sets `.option sparse` after the configuration's options, so that it alone solves with Sparse. With Sparse the one-column deck ran in 8.7 minutes at tt and gave 0.17 mV (0.50 mV with the two columns). Its time limit is back to 30 minutes.
