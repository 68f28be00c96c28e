# Test case of the chain harness (pipeline/sweep.tcl case, run by make test): the Domino chain at an overlap
# beyond its measured maximum must be reported as a SLIDING failure.  The duties come from the edge table of
# reports/robustness.md (the last passing maximum duty of Domino at tt, test frequency): at that duty the
# chain passes; 2 % (2 steps of 1 %) above it, its first failure must be classified sliding.  If the
# harness stopped detecting sliding (or called it another class), this case fails.
family dom
corner tt
freq   test
points {
    {chain sound duty max    skew 0 expect pass}
    {chain sound duty max+2  skew 0 expect sliding}
}
