Clock buffer failures
=====================

Output edges too slow at ss
---------------------------

The first driver was one sg13g2_inv_4 into one sg13g2_inv_16. It gave a 97 ps rise into
200 fF at tt, close to the 100 ps limit. At ss an inv_4 into two inv_16 still gave
120 ps, and an inv_8 into two inv_16 gave 102 ps, because the pre-driver's slow edge
reaches the last stage. The driver is now four stages (inv_2, inv_4, inv_16 and three
inv_16 in parallel), which gives 45 ps at tt and 63 ps at ss for 741 uW at tt.
