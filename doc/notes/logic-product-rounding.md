# Truncated Product in the DTC Code

The first DTC coder truncated the product to 1/16 code before the error
feedback. The feedback keeps the codes' sum equal to the sum of those truncated
products, so the mean code sat about 1/32 code below the exact product. The
product is now rounded to 1/16 code (half an LSB of the product added before the
shift). What remains is the rounding of each product to 1/16 code, which is
1/128 code on the mean at F = 16384 and 100.8125 codes a period.
