# loop gains AB = numerator / denominator, coefficients in ascending powers of
# s in rad/s, with the right-half-plane poles P of AB and the net counter-clockwise
# encirclements N of -1 that each must give
[[case]]
name = "stable"
numerator = [2.0]
denominator = [1.0, 1.0]
poles = 0
encirclements = 0

[[case]]
name = "one right-half-plane pole, once around"
numerator = [2.0]
denominator = [-1.0, 1.0]
poles = 1
encirclements = 1

[[case]]
name = "proper, one right-half-plane pole, once around"
numerator = [4.0, 2.0]
denominator = [-1.0, 1.0]
poles = 1
encirclements = 1

# 5 (s + 1) / ((s - 1)(s - 2)); 1 + AB has the zeros of s^2 + 2s + 7
[[case]]
name = "two right-half-plane poles, twice around"
numerator = [5.0, 5.0]
denominator = [2.0, -3.0, 1.0]
poles = 2
encirclements = 2

# (s + 1) / ((s - 1)(s - 2)); s^2 - 2s + 3
[[case]]
name = "two right-half-plane poles, not around"
numerator = [1.0, 1.0]
denominator = [2.0, -3.0, 1.0]
poles = 2
encirclements = 0

# 5 (s - 0.5) / ((s - 1)(s - 2)); s^2 + 2s - 0.5
[[case]]
name = "two right-half-plane poles, once around"
numerator = [-2.5, 5.0]
denominator = [2.0, -3.0, 1.0]
poles = 2
encirclements = 1

# 10 / (s + 1)^3; (s + 1)^3 + 10 has two right-half-plane zeros
[[case]]
name = "stable, twice around clockwise"
numerator = [10.0]
denominator = [1.0, 3.0, 3.0, 1.0]
poles = 0
encirclements = -2

# counts that cannot be decided
[[undecided]]
name = "through -1"
numerator = [0.0, -2.0]
denominator = [1.0, 2.0, 1.0]
message = "on the imaginary axis"

[[undecided]]
name = "within the distance of -1"
numerator = [0.0, -2.0004]
denominator = [1.0, 2.0, 1.0]
message = "closer than the set distance"

[[undecided]]
name = "pole on the imaginary axis"
numerator = [1.0]
denominator = [1.0, 0.0, 1.0]
message = "AB has a pole"

[[undecided]]
name = "grid too coarse"
numerator = [5.0, 5.0]
denominator = [2.0, -3.0, 1.0]
per_decade = 1
refinements = 0
message = "too coarse"
