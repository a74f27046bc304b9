* The cells of bench psrr
* nothing but comments
