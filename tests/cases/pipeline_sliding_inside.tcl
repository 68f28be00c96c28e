# Damaged case of the sliding check (make test, run with `case -damaged`): the Domino chain at its reported
# maximum duty (tt, test frequency), where it passes, claimed to fail by sliding.  The harness must reject the
# claim: a sliding detector that called every point at high overlap a sliding failure would accept it.
family dom
corner tt
freq   test
points {
    {chain sound duty max    skew 0 expect sliding}
}
