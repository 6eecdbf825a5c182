* Trim pins from the parameter code
* The code is four binary digits, trim3 first, so ngspice reads 0101 as the
* number 101 and each pin takes one decimal digit.
.func trim_digit(c, place) {floor(c/place) - 10*floor(c/(10*place))}
.func not_trim_code(c) {c < 0 || c > 1111 || c != floor(c) || trim_digit(c, 1000) > 1 || trim_digit(c, 100) > 1 || trim_digit(c, 10) > 1 || trim_digit(c, 1) > 1}
vtrim3 trim3 0 {vdd*trim_digit(code, 1000)}
vtrim2 trim2 0 {vdd*trim_digit(code, 100)}
vtrim1 trim1 0 {vdd*trim_digit(code, 10)}
vtrim0 trim0 0 {vdd*trim_digit(code, 1)}

* stop on a code with a digit other than 0 and 1
.csparam trim_code = {code}
.csparam trim_code_bad = {not_trim_code(code)}
.control
if trim_code_bad
  echo "Error: the trim pins take code $&trim_code, which is not a 4-bit code of four binary digits (0000 to 1111)"
  quit 1
end
.endc
