leaf limiter_sense {
    kind          sense
    device        rppd
    width         4.0
    length        1.0
    mirrorWidth   0.5
    mirrorLength  4.0
    bbox          {-6.14 -0.98 2.14 5.27}
    ring          {-6.14 -0.98 2.14 5.27}
    gate          {0.00 4.42}
    shunt         {1.19 2.00}
}
