# Known test misses

Cases that fail and stay in the suite as strict expected failures, so that CI passes while they fail and turns red once they pass.

None are listed at present.
