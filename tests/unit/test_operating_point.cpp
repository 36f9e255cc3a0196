#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "spice/session.h"
#include "test_support.h"

namespace pl {
namespace {

class OperatingPointSession : public ::testing::Test {
 protected:
  void SetUp() override {
    kit_environment();
    osdi_ = kit_path("PDK_ROOT", "asap7/models/osdi/bsimcmg.osdi");
  }

  std::string osdi_;
};

}  // namespace

// The cubic source has no slope at 0 V, so ngspice's first Newton attempt meets a singular matrix
// and gmin stepping then finds 0.1 V
TEST_F(OperatingPointSession, SingularFirstAttemptThatSteppingCompletesGivesThePoint) {
  SpiceSession session(osdi_);
  session.load({"* cubic", "i1 0 b 1m", "b1 b 0 i=v(b)*v(b)*v(b)"});
  auto values = session.operating_point();
  ASSERT_EQ(values.count("b"), 1u);
  EXPECT_NEAR(values.at("b"), 0.1, 1e-6);
}

// A node between two capacitors has no DC path: every stepping fails, and ngspice's transient
// operating point, which then gives it some value, is no operating point of the circuit
TEST_F(OperatingPointSession, FloatingNodeIsAnError) {
  SpiceSession session(osdi_);
  session.load({"* floating", "v1 a 0 1", "c1 a b 1p", "c2 b 0 1p"});
  std::string message = simulation_error_of([&] { session.operating_point(); });
  EXPECT_NE(message.find("'op' did not complete"), std::string::npos) << message;
  EXPECT_NE(message.find("singular matrix"), std::string::npos) << message;
}

// Every vector at the transient's last point, and a stop past the run is a cut-short run
TEST_F(OperatingPointSession, TransientEndGivesEveryVectorAtItsLastPoint) {
  SpiceSession session(osdi_);
  std::vector<std::string> low_pass = {"* rc low-pass", "v1 in 0 pwl(0 0 10p 0 20p 0.7)", "r1 in out 1k",
                                       "c1 out 0 10f"};
  session.load(low_pass);
  auto values = session.transient_end("tran 0.1p 100p", 100e-12);
  EXPECT_NEAR(values.at("time"), 100e-12, 1e-18);
  EXPECT_NEAR(values.at("in"), 0.7, 1e-9);
  EXPECT_NEAR(values.at("out"), 0.7, 0.002);
  EXPECT_EQ(values.count("v1#branch"), 1u);

  session.load(low_pass);
  EXPECT_THROW(session.transient_end("tran 0.1p 100p", 200e-12), SimulationError);
}

}  // namespace pl
