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

// ln(1 + e^x), kept finite for large x as drain_current() does
std::string softplus(const std::string& x) { return "(" + x + ">30?" + x + ":ln(1+exp(" + x + ")))"; }

std::string overdrive(const DeviceParams& p, const std::string& u, double vt) {
  return group(number(2 * p.n * vt) + "*" + softplus(number(p.mstar) + "*" + u) + "/(" + number(p.mstar) + "+" +
               number(p.weak) + "*exp(-" + number(1 - p.mstar) + "*" + u + "))");
}

}  // namespace

std::string playback_sources(const DeviceParams& p, double w, double l, double temp) {
  if (!(w > 0) || !(l > 0)) throw FatalError("playback: width and length must be positive");
  const double vt = thermal_voltage(temp);
  std::string lines;
  auto node = [&](const std::string& name, const std::string& expression) {
    lines += "b" + name + " " + name + " 0 v=" + expression + "\n";
    return "v(" + name + ")";
  };

  // The same steps as drain_current(), one node each. Newton's first iterations can give a
  // node a value the model never takes, so each square root is held at zero or above; at
  // the solution its argument is positive and the guard changes nothing.
  std::string vds = "v(d)";
  std::string u = node("pu", "(v(g)-" + number(p.vth) + "+" + number(p.sigma) + "*" + vds + "/(1+" + vds + "/" +
                                 number(p.vdibl) + "))/" + number(2 * p.n * vt));
  std::string vovs = node("povs", overdrive(p, u, vt));
  std::string mobility = node("pmob", "1+" + number(p.theta) + "*" + vovs);
  std::string vcrit = node("pcrit", number(p.vc) + "*" + mobility);
  std::string vdsat = node("psat", vcrit + "*(sqrt(max(1+2*" + vovs + "/(" + number(p.n) + "*" + vcrit + "),0))-1)+" +
                                       number(p.wsat * vt));
  std::string a = node("pa", vdsat + "-" + vds + "-" + number(p.delta));
  std::string vdse = node("pdse", vdsat + "-(" + a + "+sqrt(max(" + a + "*" + a + "+" + number(4 * p.delta) + "*" + vdsat + ",0)))/2");
  std::string vovd = node("povd", overdrive(p, group(u + "-" + vdse + "/" + number(2 * vt)), vt));
  std::string i0 = node("pi0", number(p.k * w / l / (2 * p.n)) + "*(" + vovs + "*" + vovs + "-" + vovd + "*" + vovd +
                                   ")/" + mobility + "/(1+" + vdse + "/" + vcrit + ")");

  // At Vds = 0 both Vdse and I0 are zero; the 1e-30 turns 0/0 into the model's zero current
  // and moves no other value by a share ngspice can represent.
  std::string resistance = number(p.rds * 1e-6 / w);
  lines += "bmodel dm 0 i=" + i0 + "*" + vdse + "/(" + vdse + "+" + resistance + "*" + i0 + "+1e-30)*(1+" +
           number(p.lambda) + "*" + vds + ")\n";
  return lines;
}

}  // namespace rove
