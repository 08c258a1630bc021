# Divider chain counted 26 instead of 21

The first run of the chain at modulus 21 (p = 0101) counted 26 input periods, and the third cell divided by 3 in every one of its periods. Its modin named a net that no cell drove, while the last cell's modout was named fb. The third cell's modin is now fb, and the divider testbench checks every modulus from 16 to 31.
