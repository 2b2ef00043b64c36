# Listed misses

A test case that fails is kept and listed here with its reason, and does not fail CI. No kept case fails at present.
