# Layout: top plate coupled more to OUT than to BUF

## What was seen
With short risers the extracted gain was 0.976 at tt. The extraction put 8.4 fF between x and OUT but 6.5 fF between x and BUF, on top of C1 and C2.

## Cause
The channel track of x lay between those of BUF and OUT, but the BUF track ended where its own pins did and ran beside x for none of its length, while OUT ran beside it all the way. The OUT riser also stood 1.4 um from the x riser over the height of the lower row. Any coupling from x to BUF adds to C1 and any to OUT adds to C2, so the difference went straight into the gain.

## Fix
The tracks on either side of x are stretched over its whole span, and the other risers keep 3 um from the x riser. The couplings became 7.4 fF to BUF and 8.0 fF to OUT and the gain 0.988 at tt. The array itself is symmetric, since both active rows cross the same number of C1 and C2 plate margins.
