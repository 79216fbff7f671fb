# Listed misses

Test cases that fail and stay in, each with its reason; none of them fails CI. A case leaves this list when it
passes.

None so far: every case of `pytest` passes on the commit that built tub_inv and tub_ring.
