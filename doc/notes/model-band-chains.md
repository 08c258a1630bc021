# Band table read slow after a bit is cleared

The first band sweep of the model bench stepped the code from 0 to 31 in one transient at vmid, 3 ns of settling and 6 ns of counting a code. Codes 8 and 16 read slower than codes 9 and 17, which cannot be, because each set bit adds capacitance. Holding code 16 after code 15 for 90 ns showed the cause: the ring ran at 594 MHz 5 ns after the change and was still rising through 617 MHz at 85 ns. A bit that is cleared leaves its plate near 0 V, and the plate takes tens of nanoseconds to reach vmid through its park device, while the ring pulls it below ground on every low swing. A bit that is set settles in two or three periods, because its switch grounds the plate at once.

The bench now splits the 32 codes into ten chains along which each step only sets bits (a symmetric chain decomposition), and starts each chain from an operating point, where every cleared plate already sits at vmid. The band search waits 8 reference cycles after each trial code, so it sees the settled plates as the chains do.
