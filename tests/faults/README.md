Fault patches for signoff's [[fault]] entries. Each patch says in its first lines that it is a deliberate test bug. None are added yet, since no fault target passes on either kit so far.
