# Known test misses

Cases that fail and stay in the suite without failing CI. None are listed yet.
