#include "device/playback.hpp"

#include "core/error.hpp"

#include <cmath>
#include <cstdio>

namespace rove {

namespace {

// Round-trip precision, with parentheses so a negative value stays one operand
std::string number(double value) {
  if (!std::isfinite(value)) throw FatalError("playback: non-finite model constant");
  char text[40];
  std::snprintf(text, sizeof text, "(%.17g)", value);
  return text;
}

std::string group(const std::string& text) { return "(" + text + ")"; }

}  // namespace

std::string playback_expression(const DeviceParams& p, double w, double l, double temp) {
  if (!(w > 0) || !(l > 0)) throw FatalError("playback: width and length must be positive");
  const double vt = thermal_voltage(temp);
  const std::string slope = number(p.alpha * p.n * vt);

  // the same steps as drain_current()
  std::string lowering = number(p.sigma * p.knee) + "*ln(1+v(d)/" + number(p.knee) + ")";
  std::string drive = group("v(g)-" + number(p.vth) + "+" + lowering);
  std::string vov = group(slope + "*ln(1+exp(" + drive + "/" + slope + "))");
  std::string mobility = group("1+" + number(p.theta) + "*" + vov + "+" + number(p.theta2) + "*" + vov + "*" + vov);
  std::string isat = group(number(p.k * w / l) + "*pow(" + vov + "," + number(p.alpha) + ")/" + mobility);
  std::string vdsat = group(number(p.kv) + "*pow(" + vov + "," + number(p.alpha / 2) + ")+" + number(p.floor * vt));
  std::string u = group("v(d)/" + vdsat);
  std::string ueff = group(u + "/pow(1+pow(" + u + "," + number(p.m) + ")," + number(1 / p.m) + ")");
  std::string strong = group(ueff + "*(2-" + ueff + ")");
  std::string weak = group("1-exp(-v(d)/" + number(vt) + ")");
  std::string below = group("1/(1+exp(" + drive + "/" + slope + "))");
  return isat + "*(" + below + "*" + weak + "+(1-" + below + ")*" + strong + ")*(1+" + number(p.lambda) + "*v(d))";
}

}  // namespace rove
