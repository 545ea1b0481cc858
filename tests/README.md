# tests

The tests of the bench measurements run under pytest (make pytest). Own test inputs go in tests/cases/, files taken from elsewhere in tests/fixtures/, and deliberate-bug patches in tests/faults/. No planted fault exists yet, and the four faults stand in signoff/pending.
